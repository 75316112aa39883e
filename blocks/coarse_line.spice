* coarse_line: 16 coarse cells, each on its own enable, and the tap wires
.subckt coarse_line in en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 b0 b1 nbias pbias t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss
Xcell1 in t1 en1 b0 b1 nbias pbias vdd vss coarse_cell
Xcell2 t1 t2 en2 b0 b1 nbias pbias vdd vss coarse_cell
Xcell3 t2 t3 en3 b0 b1 nbias pbias vdd vss coarse_cell
Xcell4 t3 t4 en4 b0 b1 nbias pbias vdd vss coarse_cell
Xcell5 t4 t5 en5 b0 b1 nbias pbias vdd vss coarse_cell
Xcell6 t5 t6 en6 b0 b1 nbias pbias vdd vss coarse_cell
Xcell7 t6 t7 en7 b0 b1 nbias pbias vdd vss coarse_cell
Xcell8 t7 t8 en8 b0 b1 nbias pbias vdd vss coarse_cell
Xcell9 t8 t9 en9 b0 b1 nbias pbias vdd vss coarse_cell
Xcell10 t9 t10 en10 b0 b1 nbias pbias vdd vss coarse_cell
Xcell11 t10 t11 en11 b0 b1 nbias pbias vdd vss coarse_cell
Xcell12 t11 t12 en12 b0 b1 nbias pbias vdd vss coarse_cell
Xcell13 t12 t13 en13 b0 b1 nbias pbias vdd vss coarse_cell
Xcell14 t13 t14 en14 b0 b1 nbias pbias vdd vss coarse_cell
Xcell15 t14 t15 en15 b0 b1 nbias pbias vdd vss coarse_cell
Xcell16 t15 t16 en16 b0 b1 nbias pbias vdd vss coarse_cell
* dummy input on t16, so the last tap carries a cell like every other; it runs with cell 16
Xcell_dummy t16 dummy_out en16 b0 b1 nbias pbias vdd vss coarse_cell

* tap wires to the interpolator select and the sampler, about 25 um each
XCW0 in vss cparasitic c=2.5f
XCW1 t1 vss cparasitic c=2.5f
XCW2 t2 vss cparasitic c=2.5f
XCW3 t3 vss cparasitic c=2.5f
XCW4 t4 vss cparasitic c=2.5f
XCW5 t5 vss cparasitic c=2.5f
XCW6 t6 vss cparasitic c=2.5f
XCW7 t7 vss cparasitic c=2.5f
XCW8 t8 vss cparasitic c=2.5f
XCW9 t9 vss cparasitic c=2.5f
XCW10 t10 vss cparasitic c=2.5f
XCW11 t11 vss cparasitic c=2.5f
XCW12 t12 vss cparasitic c=2.5f
XCW13 t13 vss cparasitic c=2.5f
XCW14 t14 vss cparasitic c=2.5f
XCW15 t15 vss cparasitic c=2.5f
XCW16 t16 vss cparasitic c=2.5f
.ends coarse_line
