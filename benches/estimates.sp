* ESTIMATES THAT THE EXTRACTION LEAVES OUT

* nerlock_buf: M1's p-well junction beyond its linear extraction
* The kit's pw2dn diode gives 13.2 fF for the drawn 29.3 um2 hole at 1.42 V reverse (tt), and
* Magic extracts 3.5 fF of it as a linear capacitor to vdd.
.param cpw=9.6f
