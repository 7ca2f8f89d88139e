// A made-up net for the RC reference tests: an inv_1 into a branch with an inv_1 and a nand2_1
// and a port at its ends, and one coupling capacitor to a node of another net.
*SPEF "IEEE 1481-1998"
*DESIGN "rc"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
out O

*D_NET branch 3.9

*CONN
*I u0:Y O *D sg13g2_inv_1
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_nand2_1
*P out O

*CAP
1 u0:Y 0.2
2 branch:1 0.7
3 branch:2 0.9
4 u1:A 0.3
5 u2:A 0.4
6 out 0.6
7 branch:2 other:1 0.8

*RES
1 u0:Y branch:1 40
2 branch:1 branch:2 60
3 branch:2 u1:A 30
4 branch:2 u2:A 50
5 branch:1 out 20
*END
