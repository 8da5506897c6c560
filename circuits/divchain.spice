* ------------------------------------------------------------------------------
* divchain.spice    divide-by-30/31 chain of four 2/3 cells
* ------------------------------------------------------------------------------

.subckt divchain clk_p clk_n p0 p1 p2 p3 rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc vss

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* fb is the modulus output of the last cell, high for 15 of 31 input cycles.
* The last cell reads its own out_n as an active min, which sits below vref.
x1 clk_p clk_n mod1_p mod1_n p0 rst mod0_p mod0_n o1_p o1_n idiv1 vcc vss div23_hs
x2 o1_p  o1_n  mod2_p mod2_n p1 rst mod1_p mod1_n o2_p o2_n idiv2 vcc vss div23_ls
x3 o2_p  o2_n  fb_p   fb_n   p2 rst mod2_p mod2_n o3_p o3_n idiv3 vcc vss div23_ls
x4 o3_p  o3_n  vcc    o4_n   p3 rst fb_p   fb_n   o4_p o4_n idiv4 vcc vss div23_ls

.ends divchain
