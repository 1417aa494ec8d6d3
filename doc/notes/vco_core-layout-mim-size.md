# vco_core layout: MIM caps over 30 um

The kit's cap_cmim generator in Magic clamps both sides to 30 um unless it is given a larger limit, and the
kit's deck refuses a single MIM over 5,625 um² (MIM.g). The core's bias-string caps were drawn at 57.7 um
and the tail's gate filter at 81.6 um (6,659 um²).

Each 5 pF cap of the bias string is now four units of 28.85 um, and the 10 pF filter two caps of 57.7 um.
The schematic lists the units one by one, since netgen adds the perimeter of parallel caps and one large
device would never match the drawn ones. Four units give 5.012 pF against 5.003 pF for the single cap
(cap_typ, 1 MHz, one ngspice thread).
