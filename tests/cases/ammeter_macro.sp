* A macro of resistors: 1 mA in xleft, 0.5 mA in xpair's own resistor, 1 mA in each of its two
* leaves, and 0.25 mA from the reference into xref, at 1 V.
.subckt macro vdd ref vss
xleft vdd vss leaf1k
xpair vdd vss pair
xref ref vss leaf4k ; on the reference, not the supply
xload vdd vss cload
.ends macro

.subckt pair vdd vss
xinner vdd vss leaf1k
xouter vdd vss leaf1k
rown vdd vss 2k
.ends pair

.subckt leaf1k top vss
r1 top vss 1k
.ends leaf1k

.subckt leaf4k top vss
r1 top vss 4k
.ends leaf4k

.subckt cload top vss
c1 top vss 1p
.ends cload
