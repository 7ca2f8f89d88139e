* Hand-written toy subcircuits for tests/test_netlist.py, in the layout of the kit's sg13g2_stdcell.spice.

.subckt toy_open_drain Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt toy_fight Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt toy_bridge Y A B C D E VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Y B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n1 C n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n1 D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n2 E VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt toy_ring Y VDD VSS
XN0 Z Y VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Z Y VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Y Z VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y Z VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt toy_no_devices Y A VDD VSS
.ends

.subckt toy_continuation Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
+ ng=1 m=1
.ends

.subckt toy_resistor Y A VDD VSS
R0 Y A 1k
.ends

.subckt toy_short_line Y A VDD VSS
XN0 Y A VSS VSS
.ends

.subckt toy_other_model Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=740.00n l=450.00n ng=1 m=1
.ends

.subckt toy_multiplier Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=2
.ends

.subckt toy_no_width Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos l=130.00n ng=1 m=1
.ends

.subckt toy_bare_word Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n 1
.ends

.subckt toy_bad_value Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00x l=130.00n ng=1 m=1
.ends

.subckt toy_two_dots Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=7.40.0n l=130.00n ng=1 m=1
.ends
