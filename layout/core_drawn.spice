* drawn part of core: switches, hold capacitors and lift driver

.subckt core_drawn INP INN CLK DRIVE_EN BIAS_EN HAP HAN HBP HBN SELA SELAB SELB SELBB VBP VDD VSS
+ PHA PHAB PHB PHBB LIFTA LIFTB
xswitch_ap INP HAP PHA PHAB VDD dbb_switch
xswitch_an INN HAN PHA PHAB VDD dbb_switch
xswitch_bp INP HBP PHB PHBB VDD dbb_switch
xswitch_bn INN HBN PHB PHBB VDD dbb_switch
xcaps HAP HAN HBP HBN LIFTA LIFTB hold_caps
xlift PHAB PHBB LIFTA LIFTB VBP VDD VSS lift_driver
.ends core_drawn
