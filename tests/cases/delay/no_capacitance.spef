// A made-up net that the wire step cannot reduce: no capacitance anywhere, and a port as its only sink.
*SPEF "IEEE 1481-1998"
*DESIGN "no_capacitance"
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

*D_NET bare 0

*CONN
*I u0:Y O *D sg13g2_inv_1
*P out O

*RES
1 u0:Y out 40
*END
