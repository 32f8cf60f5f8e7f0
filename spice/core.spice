* trackhold core: switches, hold capacitors, lift driver and edge driver

.subckt core INP INN CLK DRIVE_EN BIAS_EN HAP HAN HBP HBN SELA SELAB SELB SELBB VBP VDD VSS

* edge driver
xdriver CLK DRIVE_EN PHA PHAB PHB PHBB SELA SELAB SELB SELBB BIAS_EN VDD VSS edge_driver

* pair A tracks while CLK is high
xswitch_ap INP HAP PHA PHAB VDD dbb_switch
xswitch_an INN HAN PHA PHAB VDD dbb_switch

* pair B tracks while CLK is low
xswitch_bp INP HBP PHB PHBB VDD dbb_switch
xswitch_bn INN HBN PHB PHBB VDD dbb_switch

xcaps HAP HAN HBP HBN LIFTA LIFTB hold_caps

* common-mode lift of each pair's held nodes after its sampling instant
xlift PHAB PHBB LIFTA LIFTB VBP VDD VSS lift_driver

* wire estimates: phase lines run about 150 um to two switches each
cwire_pha PHA VSS 30f
cwire_phb PHB VSS 30f
cwire_phab PHAB VSS 20f
cwire_phbb PHBB VSS 20f

* wire estimates: hold nodes, about 80 um from switch to capacitor to mux
cwire_hap HAP VSS 15f
cwire_han HAN VSS 15f
cwire_hbp HBP VSS 15f
cwire_hbn HBN VSS 15f

* wire estimates: lift lines under the capacitor array
cwire_lifta LIFTA VSS 30f
cwire_liftb LIFTB VSS 30f

* wire estimates: input rails to the four switches
cwire_inp INP VSS 20f
cwire_inn INN VSS 20f

.ends core
