.subckt macro vdd ref vss
xleft vdd vss leaf1k
xpair vdd vss pair
.subckt pair vdd vss
rown vdd vss 2k
.ends pair
