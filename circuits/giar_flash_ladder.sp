.subckt giar_flash_ladder vref vssa rm3 rm2 rm1 rmid rp1 rp2 rp3

* end dummies
xdummylow vssa vssa vssa rppd w=1u l=71.235u ; as long as the outer segment, so that it etches like the inner ones
xdummyhigh vref vref vssa rppd w=1u l=71.235u ; as xdummylow

* one segment between taps, taps 7, 13 and 49 units of a 134-unit string from the middle
* The taps are placed for the trip gain of the whole flash behind the sampler, about 0.885 from x2
* to the reference difference on the extracted cells at tt, not the sampler's 0.936 alone, so that
* the trip points land on the design thresholds 0.1, 0.2 and 0.725 of the 0.559 V residue.
* A segment of n units is n times 3.7 um plus (n - 1) times 0.2725 um long, because it has one pair
* of 35 ohm heads where the string had n. Keep these lengths equal to the table in
* layout/giar_flash.py.
xsegment1 vssa rm3 vssa rppd w=1u l=71.235u ; 18 units, 18.37 kohm at tt, 3.7 uA from 0.5 V in total
xsegment2 rm3 rm2 vssa rppd w=1u l=142.74u ; 36 units
xsegment3 rm2 rm1 vssa rppd w=1u l=23.565u ; 6 units
xsegment4 rm1 rmid vssa rppd w=1u l=27.535u ; 7 units
xsegment5 rmid rp1 vssa rppd w=1u l=27.535u ; 7 units
xsegment6 rp1 rp2 vssa rppd w=1u l=23.565u ; 6 units
xsegment7 rp2 rp3 vssa rppd w=1u l=142.74u ; 36 units
xsegment8 rp3 vref vssa rppd w=1u l=71.235u ; 18 units
.ends
