// ----------------------------------------------------------------------------
// two_node.spef    A victim of two nodes, coupled at its far end
// ----------------------------------------------------------------------------
*SPEF "IEEE 1481-1998"
*DESIGN "two_node"
*DATE "Sun Dec 20 2026"
*VENDOR "Ovnix"
*PROGRAM "Ovnix test case"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET v 31.0
*CONN
*I d:Y O *D sg13g2_nand3_1
*I r:A I *L 3.0
*CAP
1 d:Y 6.0
2 r:A 12.0
3 r:A a:1 10.0
*RES
1 d:Y r:A 1500
*END
