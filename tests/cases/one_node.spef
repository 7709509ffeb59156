// ----------------------------------------------------------------------------
// one_node.spef    A victim of one node, coupled to an undescribed net
// ----------------------------------------------------------------------------
*SPEF "IEEE 1481-1998"
*DESIGN "one_node"
*DATE "Sun Dec 20 2026"
*VENDOR "Ovnix"
*PROGRAM "Ovnix test case"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 v
*2 d
*3 r

*D_NET *1 0.027
*CONN
*I *2:Y O *D sg13g2_nand3_1
*I *3:A I *L 0.003
*CAP
1 *2:Y 0.017
2 *2:Y a:1 0.010
*END
