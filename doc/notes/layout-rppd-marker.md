# layout: the rppd marker that Magic does not write

Magic writes an rppd without the EXTBlock marker (111/0). The kit's Magic input rules read a polysilicon
resistor only where EXTBlock covers PolyRes (128/0) (`layer pres` in the kit's cifinput file, read, not
tried without the marker), so the sign-off extraction from our GDS would see plain polysilicon with its ends
shorted.

`layout/extblock.py` copies every PolyRes shape to EXTBlock after Magic has written the GDS, and `make gds`
runs it. The extraction finds all 20 resistors of the core (150 drawn segments).
