transformer instances and their geometry, written for the tests of the lumped six-port
.param tgood_outer_p=207 tgood_width_p=11.5
+ tgood_stacked=0
.param tstray_outer_p=207

xtgood a b c d e f unavar_xfmr outer_p={tgood_outer_p} width_p={tgood_width_p}
+ stacked={tgood_stacked} gap=10
xtlost a b c d e f unavar_xfmr outer_p={tlost_outer_p}
xtstray a b c d e f unavar_xfmr outer_p={tstray_outer_p} spacing_p=3
xtbare a b c d e f unavar_xfmr
xtplain a b c d e f plain_inductor outer_p=207
