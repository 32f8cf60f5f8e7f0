* trackhold core: switches, hold capacitors, lift driver and edge driver

.subckt core INP INN CLK DRIVE_EN BIAS_EN HAP HAN HBP HBN SELA SELAB SELB SELBB VBP VDD VSS
+ BODY_AP BODY_AN BODY_BP BODY_BN

* edge driver
xdriver CLK DRIVE_EN PHA PHAB PHB PHBB SELA SELAB SELB SELBB BIAS_EN VDD VSS edge_driver

* pair A tracks while CLK is high
xswitch_ap INP HAP PHA PHAB VDD BODY_AP dbb_switch
xswitch_an INN HAN PHA PHAB VDD BODY_AN dbb_switch

* pair B tracks while CLK is low
xswitch_bp INP HBP PHB PHBB VDD BODY_BP dbb_switch
xswitch_bn INN HBN PHB PHBB VDD BODY_BN dbb_switch

xcaps HAP HAN HBP HBN LIFTA LIFTB hold_caps

* hold feedthrough cancellation: each held node also sees the opposite input through a MIM
* capacitor as large as the off switch's own input-to-hold coupling (its fingers, wires and
* floating body, which the body capacitor ties more closely to the input), so that the coupling
* cancels differentially
xcancel_ap HAP INN sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1 m=1
xcancel_an HAN INP sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1 m=1
xcancel_bp HBP INN sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1 m=1
xcancel_bn HBN INP sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1 m=1

* common-mode lift of each pair's held nodes after its sampling instant
xlift PHAB PHBB LIFTA LIFTB VBP VDD VSS lift_driver

.ends core
