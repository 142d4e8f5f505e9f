.subckt giar_flash_ladder vref vssa rm3 rm2 rm1 rmid rp1 rp2 rp3

* end dummies
xdummylow vssa vssa vssa rppd w=1u l=3.7u ; same unit as the string, keeps the first segment's surroundings
xdummyhigh vref vref vssa rppd w=1u l=3.7u ; same unit as the string, keeps the last segment's surroundings

* string of 68 equal units, taps 5, 10 and 23 units from the middle
xunit1 vssa n1 vssa rppd w=1u l=3.7u ; 1.02 kohm unit, 68 units draw 7.2 uA from 0.5 V
xunit2 n1 n2 vssa rppd w=1u l=3.7u
xunit3 n2 n3 vssa rppd w=1u l=3.7u
xunit4 n3 n4 vssa rppd w=1u l=3.7u
xunit5 n4 n5 vssa rppd w=1u l=3.7u
xunit6 n5 n6 vssa rppd w=1u l=3.7u
xunit7 n6 n7 vssa rppd w=1u l=3.7u
xunit8 n7 n8 vssa rppd w=1u l=3.7u
xunit9 n8 n9 vssa rppd w=1u l=3.7u
xunit10 n9 n10 vssa rppd w=1u l=3.7u
xunit11 n10 rm3 vssa rppd w=1u l=3.7u
xunit12 rm3 n12 vssa rppd w=1u l=3.7u
xunit13 n12 n13 vssa rppd w=1u l=3.7u
xunit14 n13 n14 vssa rppd w=1u l=3.7u
xunit15 n14 n15 vssa rppd w=1u l=3.7u
xunit16 n15 n16 vssa rppd w=1u l=3.7u
xunit17 n16 n17 vssa rppd w=1u l=3.7u
xunit18 n17 n18 vssa rppd w=1u l=3.7u
xunit19 n18 n19 vssa rppd w=1u l=3.7u
xunit20 n19 n20 vssa rppd w=1u l=3.7u
xunit21 n20 n21 vssa rppd w=1u l=3.7u
xunit22 n21 n22 vssa rppd w=1u l=3.7u
xunit23 n22 n23 vssa rppd w=1u l=3.7u
xunit24 n23 rm2 vssa rppd w=1u l=3.7u
xunit25 rm2 n25 vssa rppd w=1u l=3.7u
xunit26 n25 n26 vssa rppd w=1u l=3.7u
xunit27 n26 n27 vssa rppd w=1u l=3.7u
xunit28 n27 n28 vssa rppd w=1u l=3.7u
xunit29 n28 rm1 vssa rppd w=1u l=3.7u
xunit30 rm1 n30 vssa rppd w=1u l=3.7u
xunit31 n30 n31 vssa rppd w=1u l=3.7u
xunit32 n31 n32 vssa rppd w=1u l=3.7u
xunit33 n32 n33 vssa rppd w=1u l=3.7u
xunit34 n33 rmid vssa rppd w=1u l=3.7u
xunit35 rmid n35 vssa rppd w=1u l=3.7u
xunit36 n35 n36 vssa rppd w=1u l=3.7u
xunit37 n36 n37 vssa rppd w=1u l=3.7u
xunit38 n37 n38 vssa rppd w=1u l=3.7u
xunit39 n38 rp1 vssa rppd w=1u l=3.7u
xunit40 rp1 n40 vssa rppd w=1u l=3.7u
xunit41 n40 n41 vssa rppd w=1u l=3.7u
xunit42 n41 n42 vssa rppd w=1u l=3.7u
xunit43 n42 n43 vssa rppd w=1u l=3.7u
xunit44 n43 rp2 vssa rppd w=1u l=3.7u
xunit45 rp2 n45 vssa rppd w=1u l=3.7u
xunit46 n45 n46 vssa rppd w=1u l=3.7u
xunit47 n46 n47 vssa rppd w=1u l=3.7u
xunit48 n47 n48 vssa rppd w=1u l=3.7u
xunit49 n48 n49 vssa rppd w=1u l=3.7u
xunit50 n49 n50 vssa rppd w=1u l=3.7u
xunit51 n50 n51 vssa rppd w=1u l=3.7u
xunit52 n51 n52 vssa rppd w=1u l=3.7u
xunit53 n52 n53 vssa rppd w=1u l=3.7u
xunit54 n53 n54 vssa rppd w=1u l=3.7u
xunit55 n54 n55 vssa rppd w=1u l=3.7u
xunit56 n55 n56 vssa rppd w=1u l=3.7u
xunit57 n56 rp3 vssa rppd w=1u l=3.7u
xunit58 rp3 n58 vssa rppd w=1u l=3.7u
xunit59 n58 n59 vssa rppd w=1u l=3.7u
xunit60 n59 n60 vssa rppd w=1u l=3.7u
xunit61 n60 n61 vssa rppd w=1u l=3.7u
xunit62 n61 n62 vssa rppd w=1u l=3.7u
xunit63 n62 n63 vssa rppd w=1u l=3.7u
xunit64 n63 n64 vssa rppd w=1u l=3.7u
xunit65 n64 n65 vssa rppd w=1u l=3.7u
xunit66 n65 n66 vssa rppd w=1u l=3.7u
xunit67 n66 n67 vssa rppd w=1u l=3.7u
xunit68 n67 vref vssa rppd w=1u l=3.7u
.ends
