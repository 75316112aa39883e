* top level of the area tests
.subckt top in out vdd vss
Xa in mid vdd vss pair
Xb mid out vdd vss pair
Xr out vss vss rppd w=0.5u l=10u
+ m=1
Xw mid vss cparasitic c=2f
.ends top
