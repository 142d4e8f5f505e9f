.subckt giar_flash_ladder vref vssa rm3 rm2 rm1 rmid rp1 rp2 rp3

* end dummies
xdummylow vssa vssa vssa rppd w=1u l=83.155u ; as long as the outer segment, so that it etches like the inner ones
xdummyhigh vref vref vssa rppd w=1u l=83.155u ; as xdummylow

* one segment between taps, taps 10, 20 and 46 units of the former 134-unit string from the middle
* A segment of n units is n times 3.7 um plus (n - 1) times 0.2725 um long, because it has one pair
* of 35 ohm heads where the string had n. Keep these lengths equal to the table in
* layout/giar_flash.py.
xsegment1 vssa rm3 vssa rppd w=1u l=83.155u ; 21 units, 21.43 kohm at tt, 3.7 uA from 0.5 V in total
xsegment2 rm3 rm2 vssa rppd w=1u l=103.015u ; 26 units
xsegment3 rm2 rm1 vssa rppd w=1u l=39.455u ; 10 units
xsegment4 rm1 rmid vssa rppd w=1u l=39.455u ; 10 units
xsegment5 rmid rp1 vssa rppd w=1u l=39.455u ; 10 units
xsegment6 rp1 rp2 vssa rppd w=1u l=39.455u ; 10 units
xsegment7 rp2 rp3 vssa rppd w=1u l=103.015u ; 26 units
xsegment8 rp3 vref vssa rppd w=1u l=83.155u ; 21 units
.ends
