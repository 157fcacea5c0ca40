#----------------------------------------------------------------------------------------------
# tmode.sdc: clocks, port budgets and exceptions of the test-mode logic
#----------------------------------------------------------------------------------------------
# CK (the decision clock) and CKT (the test pattern's clock) are 250 MHz each, made from one
# source but placed apart by the bench (CKT's delay follows the chain latency), so they are
# treated as unrelated: nothing crosses between them in tmode.
create_clock -name CK  -period 4.0 [get_ports CK]
create_clock -name CKT -period 4.0 [get_ports CKT]
set_clock_groups -asynchronous -group [get_clocks CK] -group [get_clocks CKT]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# 5 % derate on every cell and wire delay: late paths 5 % slower, early ones 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DIN is the decision flip-flop's DOUT behind a kit buffer (sky130_fd_sc_hd__buf_2 and 20 fF,
# benches/rx_prbs.inc). Assumed: it changes 0.2 ns (fastest: slave latch and buffer at the
# fast corner) to 1.5 ns after CK's rising edge at the receiver, which is this CK port's edge.
# At ss_cold, with small inputs, CK early or CK2 at 40 % duty, it can change as late as CK's
# fall (2 ns), within this path's setup slack.
set_input_delay -clock CK -max 1.5 [get_ports DIN]
set_input_delay -clock CK -min 0.2 [get_ports DIN]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports DIN]

# RST_N is asynchronous; each clock domain releases it through its own two-flop synchroniser,
# whose first flop may go metastable by design. Reason for the exception: no timed path is
# meant from the port.
set_false_path -from [get_ports RST_N]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RST_N]

# TD drives the kit buffer in front of the test leg (buf_2, 10 fF of route). rx_prbs's latency
# pre-run measures from TD's own edges and places CKT to suit, so its clock-to-output delay is
# free; TD must only settle within the bit: 3 ns after CKT's edge (1 ns budget outside).
# ERRCNT and LOCK are read by the tester a whole CK cycle later through a kit flop (budget 1 ns
# for its route and setup).
set_output_delay -clock CKT 1.0 [get_ports TD]
set_output_delay -clock CK 1.0 [get_ports {ERRCNT[*] LOCK}]
set_load 0.01 [get_ports TD]
set_load 0.005 [get_ports {ERRCNT[*] LOCK}]
