# ----------------------------------------------------------------------------
# routed_no_fill.def  a routed adder's components with no filler, a test case
# ----------------------------------------------------------------------------
VERSION 5.8 ;
DESIGN adder4 ;
COMPONENTS 3 ;
    - u_tie dcvs_conb_1 + PLACED ( 4800 3330 ) N ;
    - u_g0 dcvs_and2_1 + PLACED ( 9600 3330 ) N ;
    - TAP_TAPCELL_ROW_0_0 dcvs_tap_1 + SOURCE DIST + FIXED ( 18240 3330 ) N ;
END COMPONENTS
END DESIGN
