#!/bin/sh
# writes the report cases of tests/test_flow.py in the folder of this script
set -eu
cd "$(dirname "$0")"

note() {
    echo "# written by tests/cases/flow/generate.sh"
}

# detail route log
iteration() {
    cat <<EOF
[INFO DRT-0195] Start $1 optimization iteration.
    Completing 50% with $2 violations.
    elapsed time = 00:00:00, memory = 581.45 (MB).
    Completing 100% with $2 violations.
    elapsed time = 00:00:00, memory = 581.45 (MB).
[INFO DRT-0199]   Number of violations = $2.
EOF
}

start() {
    note
    echo "[INFO DRT-0194] Start detail routing."
}

finish() {
    echo "[INFO DRT-0198] Complete detail routing."
    echo "Total wire length = 508 um."
    echo "Total number of vias = 177."
}

{ start; iteration 0th 1; echo "Viol/Layer        met1"; echo "Short                1"; iteration 1st 0; finish; } > route_clean.log
{ start; iteration 0th 9; iteration 1st 4; iteration 2nd 3; finish; } > route_violations.log
{ start; iteration 0th 9; echo "[ERROR DRT-0305] Net EN of signal type SIGNAL is not routable by pattern routing."; } > route_error.log
{ start; iteration 0th 9; iteration 1st 4; } > route_unfinished.log
{ start; iteration 0th 1; echo "[INFO DRT-0199]   Number of violations = many."; finish; } > route_garbled.log
{ start; finish; } > route_no_count.log

# OpenSTA path reports
setup_path() {
    cat <<EOF
Startpoint: DRIVE_EN\$_DFFE_NN0P_
            (falling edge-triggered flip-flop clocked by clk)
Endpoint: DRIVE_EN (output port clocked by clk)
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
  25.000   25.000   clock clk (fall edge)
   0.000   25.000   clock source latency
   0.040   25.040 v CLK (in)
   0.294   25.334 v clkbuf_0_CLK/X (sky130_fd_sc_hd__clkbuf_8)
   0.000   25.334 v DRIVE_EN\$_DFFE_NN0P_/CLK_N (sky130_fd_sc_hd__dfrtn_1)
   0.906   26.240 ^ DRIVE_EN\$_DFFE_NN0P_/Q (sky130_fd_sc_hd__dfrtn_1)
   0.001   26.241 ^ DRIVE_EN (out)
           26.241   data arrival time

  50.000   50.000   clock clk (rise edge)
   0.000   50.000   clock network delay (propagated)
 -10.000   40.000   output external delay
           40.000   data required time
-----------------------------------------------------------
           40.000   data required time
          -26.241   data arrival time
-----------------------------------------------------------
           $1   slack ($2)

EOF
}

hold_path() {
    cat <<EOF
Startpoint: sync[0]\$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: sync[1]\$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock source latency
   0.059    0.059 ^ CLK (in)
   0.219    0.278 ^ clkbuf_0_CLK/X (sky130_fd_sc_hd__clkbuf_8)
   0.000    0.278 ^ sync[0]\$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.621    0.899 ^ sync[0]\$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.899 ^ sync[1]\$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
            0.899   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock source latency
   0.065    0.065 ^ CLK (in)
   0.242    0.307 ^ clkbuf_0_CLK/X (sky130_fd_sc_hd__clkbuf_8)
   0.000    0.307 ^ sync[1]\$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.000    0.307   clock reconvergence pessimism
  -0.020    0.287   library hold time
            0.287   data required time
-----------------------------------------------------------
            0.287   data required time
           -0.899   data arrival time
-----------------------------------------------------------
            $1   slack ($2)

EOF
}

figures() {
    echo "setup_slack_ns = $1"
    echo "hold_slack_ns = $2"
}

{ note; setup_path 0.120 MET; setup_path 2.500 MET; hold_path 0.450 MET; hold_path 0.612 MET; figures 0.1204 0.4497; } > sta_setup_worse.log
{ note; setup_path 3.200 MET; hold_path -0.050 VIOLATED; hold_path 0.300 MET; figures 3.2000 -0.0502; } > sta_hold_worse.log
{ note; setup_path 3.200 MET; figures 3.2000 0.4497; } > sta_no_min.log
{ note; setup_path 3.200 MET; hold_path 0.204 MET; figures 3.2000 0.2O39; } > sta_garbled.log
{ note; setup_path 3.200 MET; hold_path 0.204 MET; echo "setup_slack_ns = 3.2000"; } > sta_no_hold.log
{ note; setup_path 3.200 MET; hold_path 0.204 MET; figures 0.2039 3.2000; } > sta_swapped.log
{ note; setup_path 3.200 MET; hold_path 0.204 MET; figures 1000000000000000019884624838656.0000 0.2039; } > sta_unconstrained.log
{ note; echo "Warning: There is 1 unconstrained endpoint."; echo "  READY"; setup_path 3.200 MET; hold_path 0.204 MET; figures 3.2000 0.2039; } > sta_unconstrained_endpoint.log
{ note; echo "Error: sta.tcl line 5, cannot read 6_final.spef"; } > sta_error.log
