.subckt cdac_array_loads TA TB CHB VREF VSS
+ AS0 AS1 AS2 AS3 AS4 AS5 AS6 AS7 AS8 AS9
+ AS10 AS11 AS12 AS13A AS13B AS13C AS14 AS15A AS15B AS15C
+ BS0 BS1 BS2 BS3 BS4 BS5 BS6 BS7 BS8 BS9
+ BS10 BS11 BS12 BS13A BS13B BS13C BS14 BS15A BS15B BS15C
* Only for the schematic array: the drawn one carries its own wiring, so the
* extracted cdac_array is used without these loads.
Xarray TA TB CHB VREF VSS
+ AS0 AS1 AS2 AS3 AS4 AS5 AS6 AS7 AS8 AS9
+ AS10 AS11 AS12 AS13A AS13B AS13C AS14 AS15A AS15B AS15C
+ BS0 BS1 BS2 BS3 BS4 BS5 BS6 BS7 BS8 BS9
+ BS10 BS11 BS12 BS13A BS13B BS13C BS14 BS15A BS15B BS15C
+ cdac_array

* TOP PLATES AND CH BUS
* About 400 um of top-plate routing each, and about 300 um of CHB past the
* 40 slot cells with the CH bottom plates.
XCPTA TA VSS cparasitic C=20f
XCPTB TB VSS cparasitic C=20f
XCPCHB CHB VSS cparasitic C=24f

* BOTTOM NODES
* About 60 um for a 4-unit node, scaled with the unit count.
XCPAS0 AS0 VSS cparasitic C=6f
XCPAS1 AS1 VSS cparasitic C=6f
XCPAS2 AS2 VSS cparasitic C=6f
XCPAS3 AS3 VSS cparasitic C=6f
XCPAS4 AS4 VSS cparasitic C=6f
XCPAS5 AS5 VSS cparasitic C=6f
XCPAS6 AS6 VSS cparasitic C=6f
XCPAS7 AS7 VSS cparasitic C=6f
XCPAS8 AS8 VSS cparasitic C=6f
XCPAS9 AS9 VSS cparasitic C=6f
XCPAS10 AS10 VSS cparasitic C=6f
XCPAS11 AS11 VSS cparasitic C=6f
XCPAS12 AS12 VSS cparasitic C=6f
XCPAS13A AS13A VSS cparasitic C=3f
XCPAS13B AS13B VSS cparasitic C=1.5f
XCPAS13C AS13C VSS cparasitic C=1.5f
XCPAS14 AS14 VSS cparasitic C=6f
XCPAS15A AS15A VSS cparasitic C=3f
XCPAS15B AS15B VSS cparasitic C=1.5f
XCPAS15C AS15C VSS cparasitic C=1.5f
XCPBS0 BS0 VSS cparasitic C=6f
XCPBS1 BS1 VSS cparasitic C=6f
XCPBS2 BS2 VSS cparasitic C=6f
XCPBS3 BS3 VSS cparasitic C=6f
XCPBS4 BS4 VSS cparasitic C=6f
XCPBS5 BS5 VSS cparasitic C=6f
XCPBS6 BS6 VSS cparasitic C=6f
XCPBS7 BS7 VSS cparasitic C=6f
XCPBS8 BS8 VSS cparasitic C=6f
XCPBS9 BS9 VSS cparasitic C=6f
XCPBS10 BS10 VSS cparasitic C=6f
XCPBS11 BS11 VSS cparasitic C=6f
XCPBS12 BS12 VSS cparasitic C=6f
XCPBS13A BS13A VSS cparasitic C=3f
XCPBS13B BS13B VSS cparasitic C=1.5f
XCPBS13C BS13C VSS cparasitic C=1.5f
XCPBS14 BS14 VSS cparasitic C=6f
XCPBS15A BS15A VSS cparasitic C=3f
XCPBS15B BS15B VSS cparasitic C=1.5f
XCPBS15C BS15C VSS cparasitic C=1.5f
.ends
