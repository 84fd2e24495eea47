.subckt dly_line a y
+ fine0 fine_n1 fine2 fine_n3 fine4 fine_n5 fine6 fine_n7 fine8 fine_n9 fine10 fine_n11 fine12
+ fine_n13 fine14 fine_n15 fine16 fine_n17 fine18 fine_n19 fine20 fine_n21 fine22 fine_n23 fine24 fine_n25
+ fine26 fine_n27 fine28 fine_n29 fine30 fine_n31 fine32 fine_n33 fine34 fine_n35 fine36 fine_n37 fine38
+ fine_n39 fine40 fine_n41 fine42 fine_n43 fine44 fine_n45 fine46 fine_n47 fine48 fine_n49 fine50 fine_n51
+ coarse0 coarse_n1 coarse2 coarse_n3 coarse4 coarse_n5 coarse6 coarse_n7 coarse8 coarse_n9 coarse10 coarse_n11 coarse12
+ coarse_n13 coarse14 coarse_n15 coarse16 coarse_n17 coarse18 coarse_n19 coarse20 coarse_n21 coarse22 coarse_n23 coarse24 coarse_n25
+ coarse26 coarse_n27 coarse28 coarse_n29 coarse30 coarse_n31 coarse32 coarse_n33 coarse34 coarse_n35 coarse36 coarse_n37 coarse38
+ coarse_n39 coarse40 coarse_n41 coarse42 coarse_n43 coarse44 coarse_n45 coarse46 coarse_n47 coarse48 coarse_n49 coarse50 coarse_n51
+ vdd vss

* Cells alternate between NMOS switches (output idles low) and PMOS switches
* (output idles high, selects active low). The line idles with its input low.
* The end stages carry no switched load, and the line inverts (55 stages).

* INPUT STAGE, LOADS OFF
Xin a n0 vdd vdd vdd vss dly_cellp

* SWITCHED STAGES
X0 n0 n1 fine0 coarse0 vdd vss dly_cell
X1 n1 n2 fine_n1 coarse_n1 vdd vss dly_cellp
X2 n2 n3 fine2 coarse2 vdd vss dly_cell
X3 n3 n4 fine_n3 coarse_n3 vdd vss dly_cellp
X4 n4 n5 fine4 coarse4 vdd vss dly_cell
X5 n5 n6 fine_n5 coarse_n5 vdd vss dly_cellp
X6 n6 n7 fine6 coarse6 vdd vss dly_cell
X7 n7 n8 fine_n7 coarse_n7 vdd vss dly_cellp
X8 n8 n9 fine8 coarse8 vdd vss dly_cell
X9 n9 n10 fine_n9 coarse_n9 vdd vss dly_cellp
X10 n10 n11 fine10 coarse10 vdd vss dly_cell
X11 n11 n12 fine_n11 coarse_n11 vdd vss dly_cellp
X12 n12 n13 fine12 coarse12 vdd vss dly_cell
X13 n13 n14 fine_n13 coarse_n13 vdd vss dly_cellp
X14 n14 n15 fine14 coarse14 vdd vss dly_cell
X15 n15 n16 fine_n15 coarse_n15 vdd vss dly_cellp
X16 n16 n17 fine16 coarse16 vdd vss dly_cell
X17 n17 n18 fine_n17 coarse_n17 vdd vss dly_cellp
X18 n18 n19 fine18 coarse18 vdd vss dly_cell
X19 n19 n20 fine_n19 coarse_n19 vdd vss dly_cellp
X20 n20 n21 fine20 coarse20 vdd vss dly_cell
X21 n21 n22 fine_n21 coarse_n21 vdd vss dly_cellp
X22 n22 n23 fine22 coarse22 vdd vss dly_cell
X23 n23 n24 fine_n23 coarse_n23 vdd vss dly_cellp
X24 n24 n25 fine24 coarse24 vdd vss dly_cell
X25 n25 n26 fine_n25 coarse_n25 vdd vss dly_cellp
X26 n26 n27 fine26 coarse26 vdd vss dly_cell
X27 n27 n28 fine_n27 coarse_n27 vdd vss dly_cellp
X28 n28 n29 fine28 coarse28 vdd vss dly_cell
X29 n29 n30 fine_n29 coarse_n29 vdd vss dly_cellp
X30 n30 n31 fine30 coarse30 vdd vss dly_cell
X31 n31 n32 fine_n31 coarse_n31 vdd vss dly_cellp
X32 n32 n33 fine32 coarse32 vdd vss dly_cell
X33 n33 n34 fine_n33 coarse_n33 vdd vss dly_cellp
X34 n34 n35 fine34 coarse34 vdd vss dly_cell
X35 n35 n36 fine_n35 coarse_n35 vdd vss dly_cellp
X36 n36 n37 fine36 coarse36 vdd vss dly_cell
X37 n37 n38 fine_n37 coarse_n37 vdd vss dly_cellp
X38 n38 n39 fine38 coarse38 vdd vss dly_cell
X39 n39 n40 fine_n39 coarse_n39 vdd vss dly_cellp
X40 n40 n41 fine40 coarse40 vdd vss dly_cell
X41 n41 n42 fine_n41 coarse_n41 vdd vss dly_cellp
X42 n42 n43 fine42 coarse42 vdd vss dly_cell
X43 n43 n44 fine_n43 coarse_n43 vdd vss dly_cellp
X44 n44 n45 fine44 coarse44 vdd vss dly_cell
X45 n45 n46 fine_n45 coarse_n45 vdd vss dly_cellp
X46 n46 n47 fine46 coarse46 vdd vss dly_cell
X47 n47 n48 fine_n47 coarse_n47 vdd vss dly_cellp
X48 n48 n49 fine48 coarse48 vdd vss dly_cell
X49 n49 n50 fine_n49 coarse_n49 vdd vss dly_cellp
X50 n50 n51 fine50 coarse50 vdd vss dly_cell
X51 n51 n52 fine_n51 coarse_n51 vdd vss dly_cellp

* OUTPUT STAGES, LOADS OFF
Xout n52 n53 vss vss vdd vss dly_cell
Xdrv n53 y vdd vdd vdd vss dly_cellp
.ends
