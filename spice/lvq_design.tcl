# ============================================================================
# lvq_design.tcl  design inputs of the sizing solver
# ============================================================================
# Read by `mapgm size`. Targets and choices of the designer come first,
# then the sizes that are drawn as chosen and copied to the sizing file.

# pump
iref        1e-9
pulse       1e-3
step_aim    4e-3
pump_n_l    16
pump_p_l    16
master_l    16
pump_n_w_max 1
pump_p_w_max 2
gate_step   0.005
asym_margin 0.8
levels      {0.5 1.0 1.5}
bench_levels {0.6 1.0 1.4}

# longest drain of a pump source on y, for the leak balance
drain_max   2

# store
# The solver grows the store from cap_w by cap_l up to cap_max, the widest
# side whose cell outline stays under the 600 um2 of the specification
# (the frame is the side plus 3.82 um by the side plus 0.84 um). The drawn
# cell leaks more than the schematic: at ff_hot and the sizes of commit
# 3f174c9 the droop bench gave 0.1747 mV/ms on the extracted cell in the
# sign-off run and 0.1451 mV/ms on the schematic, so the leak bound takes
# the solver's leak times leak_margin.
cap_w       20
cap_l       20
cap_max     22.1
noise_sigma 1e-4
leak_margin 1.2

# Gates on y seen by the step, the start of the solver's measure by the
# store bench (52 fF at tt in its own runs).
store_gates 52e-15

# update cycle, for the leak of four cycles between two updates of a cell
code_time   20e-6
select_time 50e-6
codes       68
cells       4

# drawn as chosen
fixed {
    pump_n_ext 0.75
    pump_p_ext 0.29
    dsw_w      0.42
    dsw_l      0.5
    usw_w      0.42
    usw_l      1
    park_w     0.42
    park_l     0.15
    gap        0.25
    end        0.29
    div_l      45
    div_top_n  6
    fol_w      2
    fol_l      2
    sink_w     1
    sink_l     4
    sink_max_m 4
    sink_min_m 1
    dtail_w    2
    dtail_l    4
    dpair_w    4
    dpair_l    2
    dbias_m    40
    dtail_n    20
    rd_w       5
    rd_m       4
    rd_l       1
    sel_w      8
    sel_l      0.15
    mux_w      0.42
    mux_l      0.15
    arm_w      0.42
    arm_l      0.5
    join_w     0.5
    join_l     0.5
    fref_m     2
    fref_p_w   2
    fref_p_l   4
    gain_n_w   3
    gain_n_l   1
    gain_p_w   4
    gain_p_l   1
    logic_n_w  0.42
    logic_p_w  0.84
    logic_l    0.15
    ptat_p_w   1
    ptat_p_l   2
    ptat_p_m   20
    ptat_n_w   20
    ptat_n_l   2
    ptat_r_w   0.42
    ptat_r_l   20
    ptat_q_m   8
    ptat_nb_m  16
    ptat_pb_m  16
    ptat_pb_w  4
    ptat_su_w  1
    ptat_su_l  20
    ptat_sn_w  10
    ptat_sd_w  1
    ptat_sd_l  1
}

# comparator
# The pair's n-well is tied to VDD. Its body effect lifts the pair's VSG
# by 0.17 V at y = 0.5 V (fs) and by 0.05 V at y = 1.5 V (ss_cold), which
# gives the low end its headroom. With the well on the common source the
# pair is 0.14 V short of saturation at fs and y = 0.5 V.
cmp_budget_mv  2.6
cmp_margin_ut  4
cmp_levels     {0.5 1.0 1.5}
cmp_well       vdd

# The comparator must decide within half a code step of 20 us at 2 mV
# past its trip. The solver grows the tail until its delay rule gives
# 70 % of that at every corner and level, since the rule read 0.81 to
# 0.86 of the delay bench at tt and ss_cold on the sizes it first chose.
cmp_overdrive  2e-3
cmp_step       15.625e-3
cmp_delay_aim  7e-6

# The tail is drawn from units of the PB diode and the load from units of
# the gain stage's nfet, so that each ratio holds within one width bin.
# A load unit of 3 um keeps the gain stage's gate, the largest load on
# the pair's output, at a quarter of what a 12 um unit gave.
cmp_tail_w     4
cmp_tail_l     1
cmp_pair_l     1.5
cmp_pair_w_max 200
cmp_load_w     3
cmp_load_l     1
cmp_load_m     20

# The replica output settles on each code, and RD recovers from the
# pair's kick, with their followers' time constants at ss_cold, which
# set most of the decision time there. The replica is four times the
# readout chain and the sinks are eight units, where they were two and
# two.
rep_ratio      4
rsink_w        4
rsink_l        4
rsink_m        8
