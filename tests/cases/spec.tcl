# SWEPT's specification: the one file of the values SWEPT must use and the
# bounds of its gates.  tests/spec.test compares what SWEPT uses, writes and
# checks with it; every test that judges a gate reads its bound from SWEPT's
# gate room (lib/swept/gates.tcl), which spec.test holds equal to this file.
#
# A bound here is the specification's, never a value chosen after seeing a
# miss.  An absolute floor appears only where a value nears zero, equal to the
# reference's own measured resolution, with the measurement that gave it.

set ::swept_spec [dict create]

# --- the kit and what SWEPT characterises -----------------------------------------------------
dict set ::swept_spec kit asap7
dict set ::swept_spec flavours {R L SL}
# The ten combinational kinds and the flop.
dict set ::swept_spec kinds {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5}
dict set ::swept_spec flops {DFFHQNx1}

# --- corners: models, supply (V), temperature (C), from the shipped headers -----------------------
dict set ::swept_spec corners {
    TT    {models TT vdd 0.7  temp 25  nominal 1}
    FF    {models FF vdd 0.77 temp 0   nominal 1}
    SS    {models SS vdd 0.63 temp 100 nominal 1}
    TT_lv {models TT vdd 0.5  temp 25  nominal 0}
    FF_lv {models FF vdd 0.5  temp 0   nominal 0}
    SS_lv {models SS vdd 0.5  temp 100 nominal 0}
}
# The low-voltage sensor rail (define_corner -reduced).
dict set ::swept_spec reduced_vdd 0.5
# No RC and no derate: SWEPT characterises cells; its timed paths are
# cell-to-cell with the net's pin capacitances only, and it writes no
# timing derate (ocv) into the Liberty.
dict set ::swept_spec derates {}

# --- thresholds and units (the shipped headers) -------------------------------------------------
dict set ::swept_spec thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
    slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
    slew_derate_from_library 1
}
dict set ::swept_spec units {time_unit 1ps cap_unit {1 ff} voltage_unit 1V}

# --- grids and pin limits -----------------------------------------------------------------------
dict set ::swept_spec slew_index {5 10 20 40 80 160 320}
# Load index by drive (fF): the kit's cells carry their own index_2 per table
# (the templates say x1): x1 cells, x2 (BUFx2), x4 cells, xp33/xp5 cells.
dict set ::swept_spec load_index {
    x1   {0.72 1.44 2.88 5.76 11.52 23.04 46.08}
    x2   {1.44 2.88 5.76 11.52 23.04 46.08 92.16}
    x4   {2.88 5.76 11.52 23.04 46.08 92.16 184.32}
    xp   {0.36 0.72 1.44 2.88 5.76 11.52 23.04}
}
# Pin limits written: max_transition = the largest index slew; an output's
# max_capacitance = the largest load of its template.
dict set ::swept_spec pin_limits {max_transition 320}

# --- the SDC of the timed-path checks (OpenSTA against ngspice) ------------------------------------
dict set ::swept_spec sdc {
    comb_clock_period 1000 comb_input_transition 20 comb_output_load 1
    reg_clock_period 10000
}

# --- the strike -------------------------------------------------------------------------------------
# Double exponential I0 (e^{-t/tau_fall} - e^{-t/tau_rise}); Q = I0 |tau_b - tau_a|.
dict set ::swept_spec strikes {
    finfet7      {tau_a 2  tau_b 10}
    paper_chain1 {tau_a 10 tau_b 360}
    paper_chain2 {tau_a 10 tau_b 560}
    paper_chain3 {tau_a 10 tau_b 2000}
}
dict set ::swept_spec default_strike finfet7
# Critical charge: the smallest charge whose peak excursion reaches this
# fraction of VDD, at these loads (fF).
dict set ::swept_spec qcrit {threshold 0.5 loads {0.72 2.88 11.52} resolution 0.005}

# --- gates: every bound SWEPT judges, by name ---------------------------------------------------------
# Relative errors are (SWEPT - reference) / |reference|; the kit's tables use
# (SWEPT - shipped) / max(|shipped|, 1 ps) (the accuracy reports' definition
# since the first report; medians are quoted without the floor too).
# The off-grid floors: the delay deck's own resolution, how far a delay and a
# transition move when the deck's time step is quartered (tmax -> tmax/4),
# worst over 224 off-grid points of five cells at TT (scripts/resolution.tcl,
# reports/resolution.txt): 0.036 ps (delay), 0.31 ps (transition, XOR2xp5).
# The stage-table floors: how far fresh ngspice moves between equivalent
# decks at the check's points (AC at 10 MHz / 1 GHz against 100 MHz, an AC
# amplitude of 0.1, an operating point against the table's DC sweep), the
# largest per kind over the CI stages (R TT; scripts/csm_resolution.tcl,
# reports/csm_resolution.txt): capacitances
# 4.9e-4 fF, output current 5.5e-5 uA, internal node 4.0e-4 uA, input
# (gate) current 4.2e-11 uA.
dict set ::swept_spec gates {
    kit_median_extracted 0.10
    kit_median_plain     0.25
    kit_floor_ps         1.0
    offgrid              0.05
    offgrid_floor_delay_ps      0.036
    offgrid_floor_transition_ps 0.31
    path                 0.10
    chain_stage          0.10
    chain_near_ps        3.0
    chain_final          0.10
    chain_filtered       0
    near_tp              3.0
    strike               0.05
    strike_near_ps       3.0
    qcrit_integral       0.01
    qcrit_play_under     0.99
    qcrit_play_over      1.01
    qcrit_model          0.02
    flop_median          0.10
    flop_offgrid         0.05
    csm_table            0.05
    csm_floor_cap_fF     4.9e-4
    csm_floor_iout_uA    5.5e-5
    csm_floor_iint_uA    4.0e-4
    csm_floor_iin_uA     4.2e-11
    miller               0.02
    setdata_width        0.05
    setdata_near_ps      3.0
    setdata_filter_play  0.02
}
