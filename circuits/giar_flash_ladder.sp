.subckt giar_flash_ladder vref vssa rm3 rm2 rm1 rmid rp1 rp2 rp3

* end dummies
xdummylow vssa vssa vssa rppd w=1u l=3.7u ; same unit as the string, keeps the first segment's surroundings
xdummyhigh vref vref vssa rppd w=1u l=3.7u ; same unit as the string, keeps the last segment's surroundings

* string of 134 equal units, taps 10, 20 and 46 units from the middle
* The taps sit up to 3% inside the design thresholds times the sampler gain, because the flash
* comparators trip a few percent beyond their reference difference.
xunit1 vssa n1 vssa rppd w=1u l=3.7u ; 1.02 kohm unit, 134 units draw 3.7 uA from 0.5 V
xunit2 n1 n2 vssa rppd w=1u l=3.7u
xunit3 n2 n3 vssa rppd w=1u l=3.7u
xunit4 n3 n4 vssa rppd w=1u l=3.7u
xunit5 n4 n5 vssa rppd w=1u l=3.7u
xunit6 n5 n6 vssa rppd w=1u l=3.7u
xunit7 n6 n7 vssa rppd w=1u l=3.7u
xunit8 n7 n8 vssa rppd w=1u l=3.7u
xunit9 n8 n9 vssa rppd w=1u l=3.7u
xunit10 n9 n10 vssa rppd w=1u l=3.7u
xunit11 n10 n11 vssa rppd w=1u l=3.7u
xunit12 n11 n12 vssa rppd w=1u l=3.7u
xunit13 n12 n13 vssa rppd w=1u l=3.7u
xunit14 n13 n14 vssa rppd w=1u l=3.7u
xunit15 n14 n15 vssa rppd w=1u l=3.7u
xunit16 n15 n16 vssa rppd w=1u l=3.7u
xunit17 n16 n17 vssa rppd w=1u l=3.7u
xunit18 n17 n18 vssa rppd w=1u l=3.7u
xunit19 n18 n19 vssa rppd w=1u l=3.7u
xunit20 n19 n20 vssa rppd w=1u l=3.7u
xunit21 n20 rm3 vssa rppd w=1u l=3.7u
xunit22 rm3 n22 vssa rppd w=1u l=3.7u
xunit23 n22 n23 vssa rppd w=1u l=3.7u
xunit24 n23 n24 vssa rppd w=1u l=3.7u
xunit25 n24 n25 vssa rppd w=1u l=3.7u
xunit26 n25 n26 vssa rppd w=1u l=3.7u
xunit27 n26 n27 vssa rppd w=1u l=3.7u
xunit28 n27 n28 vssa rppd w=1u l=3.7u
xunit29 n28 n29 vssa rppd w=1u l=3.7u
xunit30 n29 n30 vssa rppd w=1u l=3.7u
xunit31 n30 n31 vssa rppd w=1u l=3.7u
xunit32 n31 n32 vssa rppd w=1u l=3.7u
xunit33 n32 n33 vssa rppd w=1u l=3.7u
xunit34 n33 n34 vssa rppd w=1u l=3.7u
xunit35 n34 n35 vssa rppd w=1u l=3.7u
xunit36 n35 n36 vssa rppd w=1u l=3.7u
xunit37 n36 n37 vssa rppd w=1u l=3.7u
xunit38 n37 n38 vssa rppd w=1u l=3.7u
xunit39 n38 n39 vssa rppd w=1u l=3.7u
xunit40 n39 n40 vssa rppd w=1u l=3.7u
xunit41 n40 n41 vssa rppd w=1u l=3.7u
xunit42 n41 n42 vssa rppd w=1u l=3.7u
xunit43 n42 n43 vssa rppd w=1u l=3.7u
xunit44 n43 n44 vssa rppd w=1u l=3.7u
xunit45 n44 n45 vssa rppd w=1u l=3.7u
xunit46 n45 n46 vssa rppd w=1u l=3.7u
xunit47 n46 rm2 vssa rppd w=1u l=3.7u
xunit48 rm2 n48 vssa rppd w=1u l=3.7u
xunit49 n48 n49 vssa rppd w=1u l=3.7u
xunit50 n49 n50 vssa rppd w=1u l=3.7u
xunit51 n50 n51 vssa rppd w=1u l=3.7u
xunit52 n51 n52 vssa rppd w=1u l=3.7u
xunit53 n52 n53 vssa rppd w=1u l=3.7u
xunit54 n53 n54 vssa rppd w=1u l=3.7u
xunit55 n54 n55 vssa rppd w=1u l=3.7u
xunit56 n55 n56 vssa rppd w=1u l=3.7u
xunit57 n56 rm1 vssa rppd w=1u l=3.7u
xunit58 rm1 n58 vssa rppd w=1u l=3.7u
xunit59 n58 n59 vssa rppd w=1u l=3.7u
xunit60 n59 n60 vssa rppd w=1u l=3.7u
xunit61 n60 n61 vssa rppd w=1u l=3.7u
xunit62 n61 n62 vssa rppd w=1u l=3.7u
xunit63 n62 n63 vssa rppd w=1u l=3.7u
xunit64 n63 n64 vssa rppd w=1u l=3.7u
xunit65 n64 n65 vssa rppd w=1u l=3.7u
xunit66 n65 n66 vssa rppd w=1u l=3.7u
xunit67 n66 rmid vssa rppd w=1u l=3.7u
xunit68 rmid n68 vssa rppd w=1u l=3.7u
xunit69 n68 n69 vssa rppd w=1u l=3.7u
xunit70 n69 n70 vssa rppd w=1u l=3.7u
xunit71 n70 n71 vssa rppd w=1u l=3.7u
xunit72 n71 n72 vssa rppd w=1u l=3.7u
xunit73 n72 n73 vssa rppd w=1u l=3.7u
xunit74 n73 n74 vssa rppd w=1u l=3.7u
xunit75 n74 n75 vssa rppd w=1u l=3.7u
xunit76 n75 n76 vssa rppd w=1u l=3.7u
xunit77 n76 rp1 vssa rppd w=1u l=3.7u
xunit78 rp1 n78 vssa rppd w=1u l=3.7u
xunit79 n78 n79 vssa rppd w=1u l=3.7u
xunit80 n79 n80 vssa rppd w=1u l=3.7u
xunit81 n80 n81 vssa rppd w=1u l=3.7u
xunit82 n81 n82 vssa rppd w=1u l=3.7u
xunit83 n82 n83 vssa rppd w=1u l=3.7u
xunit84 n83 n84 vssa rppd w=1u l=3.7u
xunit85 n84 n85 vssa rppd w=1u l=3.7u
xunit86 n85 n86 vssa rppd w=1u l=3.7u
xunit87 n86 rp2 vssa rppd w=1u l=3.7u
xunit88 rp2 n88 vssa rppd w=1u l=3.7u
xunit89 n88 n89 vssa rppd w=1u l=3.7u
xunit90 n89 n90 vssa rppd w=1u l=3.7u
xunit91 n90 n91 vssa rppd w=1u l=3.7u
xunit92 n91 n92 vssa rppd w=1u l=3.7u
xunit93 n92 n93 vssa rppd w=1u l=3.7u
xunit94 n93 n94 vssa rppd w=1u l=3.7u
xunit95 n94 n95 vssa rppd w=1u l=3.7u
xunit96 n95 n96 vssa rppd w=1u l=3.7u
xunit97 n96 n97 vssa rppd w=1u l=3.7u
xunit98 n97 n98 vssa rppd w=1u l=3.7u
xunit99 n98 n99 vssa rppd w=1u l=3.7u
xunit100 n99 n100 vssa rppd w=1u l=3.7u
xunit101 n100 n101 vssa rppd w=1u l=3.7u
xunit102 n101 n102 vssa rppd w=1u l=3.7u
xunit103 n102 n103 vssa rppd w=1u l=3.7u
xunit104 n103 n104 vssa rppd w=1u l=3.7u
xunit105 n104 n105 vssa rppd w=1u l=3.7u
xunit106 n105 n106 vssa rppd w=1u l=3.7u
xunit107 n106 n107 vssa rppd w=1u l=3.7u
xunit108 n107 n108 vssa rppd w=1u l=3.7u
xunit109 n108 n109 vssa rppd w=1u l=3.7u
xunit110 n109 n110 vssa rppd w=1u l=3.7u
xunit111 n110 n111 vssa rppd w=1u l=3.7u
xunit112 n111 n112 vssa rppd w=1u l=3.7u
xunit113 n112 rp3 vssa rppd w=1u l=3.7u
xunit114 rp3 n114 vssa rppd w=1u l=3.7u
xunit115 n114 n115 vssa rppd w=1u l=3.7u
xunit116 n115 n116 vssa rppd w=1u l=3.7u
xunit117 n116 n117 vssa rppd w=1u l=3.7u
xunit118 n117 n118 vssa rppd w=1u l=3.7u
xunit119 n118 n119 vssa rppd w=1u l=3.7u
xunit120 n119 n120 vssa rppd w=1u l=3.7u
xunit121 n120 n121 vssa rppd w=1u l=3.7u
xunit122 n121 n122 vssa rppd w=1u l=3.7u
xunit123 n122 n123 vssa rppd w=1u l=3.7u
xunit124 n123 n124 vssa rppd w=1u l=3.7u
xunit125 n124 n125 vssa rppd w=1u l=3.7u
xunit126 n125 n126 vssa rppd w=1u l=3.7u
xunit127 n126 n127 vssa rppd w=1u l=3.7u
xunit128 n127 n128 vssa rppd w=1u l=3.7u
xunit129 n128 n129 vssa rppd w=1u l=3.7u
xunit130 n129 n130 vssa rppd w=1u l=3.7u
xunit131 n130 n131 vssa rppd w=1u l=3.7u
xunit132 n131 n132 vssa rppd w=1u l=3.7u
xunit133 n132 n133 vssa rppd w=1u l=3.7u
xunit134 n133 vref vssa rppd w=1u l=3.7u
.ends
