*SPEF "IEEE 1481-1998"
*DESIGN "ccs_net"
*DATE ""
*VENDOR "ogive-drift"
*PROGRAM "ogive-drift test net"
*VERSION "1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// ----------------------------------------------------------------------------
// ccs_net.spef  Three-segment RC ladder on net drive
// ----------------------------------------------------------------------------

*PORTS
in  I
out O

// Net drive
// Pin capacitances are not included (PIN_CAP NONE), so the reader adds them from the library.
*D_NET drive 30.0

*CONN
*I driver:Y   O *D sky130_fd_sc_hd__inv_1
*I receiver:A I *D sky130_fd_sc_hd__clkinv_8

*CAP
1 driver:Y    4.0
2 drive:1     9.0
3 drive:2     9.0
4 receiver:A  8.0

*RES
1 driver:Y drive:1     250.0
2 drive:1  drive:2     300.0
3 drive:2  receiver:A  250.0

*END
