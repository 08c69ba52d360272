# Mirror ratios and finger width

The first simulation of the OTA drew 160 uA in each BN sink where 140 uA was intended, and the second stage took 390 uA instead of 280 uA. The reference and the mirror had the same length and current density per micrometre, but different finger widths (6 um against 10.5 um). In the kit's PSP models the current per micrometre depends strongly on finger width at the same bias. A 42 um NMOS of one finger carries 45% more per micrometre than a 6 um one, and a 56 um PMOS of one finger carries a fifth of seven 8 um fingers.

Every mirror in the OTA and the bias generator is now built from fingers of exactly the width of its reference (8 um for BP, 6 um for the PMOS cascodes and BN, 4 um for the NMOS cascodes and the BNC replica, 2.5 um for BCM, 2 um for the second-stage NMOS, its common-mode copies and the BNC replica, 2 um in the IREF mirror), and ratios are set by the finger count.

The IREF mirror was also lengthened from 2 um to 4 um, because its legs run at about 0.3 V more drain voltage than the diode. At 2 um the legs were 10% high at tt and 17% high at ff, 105 C.
