.subckt dly_line a y
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12
+ fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25
+ vdd vss

* Loads on a cell fed by a sharp edge, or on the cell ahead of the clk_split
* load, are 25 to 40 % stronger than elsewhere. The end stages therefore carry
* no switched load, and the line inverts (29 stages).

* INPUT STAGE, LOADS OFF
Xin a n0 vss vss vdd vss dly_cell

* SWITCHED STAGES
X0 n0 n1 fine0 coarse0 vdd vss dly_cell
X1 n1 n2 fine1 coarse1 vdd vss dly_cell
X2 n2 n3 fine2 coarse2 vdd vss dly_cell
X3 n3 n4 fine3 coarse3 vdd vss dly_cell
X4 n4 n5 fine4 coarse4 vdd vss dly_cell
X5 n5 n6 fine5 coarse5 vdd vss dly_cell
X6 n6 n7 fine6 coarse6 vdd vss dly_cell
X7 n7 n8 fine7 coarse7 vdd vss dly_cell
X8 n8 n9 fine8 coarse8 vdd vss dly_cell
X9 n9 n10 fine9 coarse9 vdd vss dly_cell
X10 n10 n11 fine10 coarse10 vdd vss dly_cell
X11 n11 n12 fine11 coarse11 vdd vss dly_cell
X12 n12 n13 fine12 coarse12 vdd vss dly_cell
X13 n13 n14 fine13 coarse13 vdd vss dly_cell
X14 n14 n15 fine14 coarse14 vdd vss dly_cell
X15 n15 n16 fine15 coarse15 vdd vss dly_cell
X16 n16 n17 fine16 coarse16 vdd vss dly_cell
X17 n17 n18 fine17 coarse17 vdd vss dly_cell
X18 n18 n19 fine18 coarse18 vdd vss dly_cell
X19 n19 n20 fine19 coarse19 vdd vss dly_cell
X20 n20 n21 fine20 coarse20 vdd vss dly_cell
X21 n21 n22 fine21 coarse21 vdd vss dly_cell
X22 n22 n23 fine22 coarse22 vdd vss dly_cell
X23 n23 n24 fine23 coarse23 vdd vss dly_cell
X24 n24 n25 fine24 coarse24 vdd vss dly_cell
X25 n25 n26 fine25 coarse25 vdd vss dly_cell

* OUTPUT STAGES, LOADS OFF
Xout n26 n27 vss vss vdd vss dly_cell
Xdrv n27 y vss vss vdd vss dly_cell
.ends
