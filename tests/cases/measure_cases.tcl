# Measure test cases

# Supply of the synthetic runs in V
set vdd 1.2

# Code book order of the synthetic paths, fastest first
set base_order {1011 1010 1110 0110 1111 0010 0111 1001 1101 0101}

# Waveform of every file unless a case changes it. Delays in ps, where rise
# and fall grow by step for each place in base_order, and rise_2g and fall_2g
# give the 2 GHz segment delays of its own. OUT levels are fractions of VDD,
# current is the steady supply current in uA and charge the charge drawn at
# each rising IN edge in fC. A case may also give the first cycle its own
# delay (first), lose the OUT pulses of some IN cycles (drop, the start times
# of those cycles in ps), stop OUT after some cycles (cycles), add a 50 ps
# pulse on OUT (glitch, its start in ps), or start IN late (in_start, ps),
# start each later segment's IN early (in_early, ps) and stop IN after some
# cycles (in_cycles). IN starts 30 ps after each segment
# of the bench's schedule, as it does behind the driver. An alias run takes
# the changes of its path and then its own, so alias 0100 follows 0101 (rise
# 200 ps, fall 204 ps) unless a case changes it. The files give time to
# 1e-6 ps and hold every ramp corner, so an offset of 0.01 ps reads exactly.
set base {rise 100 fall 104 step 10 high 1.0 low 0.0 out toggle current 100 charge 500}

# Each chained swing file has IN delayed by a delay cell (in_delay, ps) and
# takes only the changes of its case under chain_ and its path. A case may
# give OUT's level at the top of each cycle in turn (tops, fractions of VDD).
set chain_base {in_delay 300}

# Each zero file switches its origin code (code) to 0000 at switch ps, or
# later for the columns in late. INT2 follows IN by int2_delay ps at int2 of
# VDD, and OUT goes to hold_level of VDD at hold ps and stays there. A case
# changes the file of one origin under zero_1011 or zero_0101.
set zero_base {switch 1370 late {} int2_delay 50 int2 1.0 hold 1500 hold_level 0.0}

# Each delay run has a name, its changes by path, and the figures expected,
# where a stuck path counts once for each code that decodes onto it,
# in the order 1 GHz rise, 1 GHz fall, 2 GHz rise, 2 GHz fall where a figure
# is printed for each. A figure expected as absent must not be printed.
set delay_cases {
    base {} {
        fastest_ps {110.00 114.00 110.00 114.00} span_ps {90.00 90.00 90.00 90.00}
        coarse_swaps {0 0 0 0} fine_swaps {0 0 0 0} stuck_codes {0 0 0 0}
        rise_1g_1011 110.00 fall_2g_0101 204.00 power_1g_1011 720.00
        power_max_uw 720.00 duty_distortion_pct 0.80
        alias_rise_1g_0100 200.00 alias_fall_2g_0100 204.00 alias_spread_ps 0.00
        rise_1g_0100 absent power_1g_0100 absent
    }
    two_ghz_own_delay {0110 {rise_2g 160 fall_2g 170}} {
        rise_1g_0110 140.00 fall_1g_0110 144.00 rise_2g_0110 160.00 fall_2g_0110 170.00
        duty_distortion_pct 2.00
    }
    two_ghz_1.05_periods {0110 {rise 520 fall 520 rise_2g 525 fall_2g 525}} {
        rise_1g_0110 520.00 rise_2g_0110 525.00 fall_2g_0110 525.00 stuck_codes {0 0 0 0}
        span_ps {410.00 406.00 415.00 411.00} fine_swaps {1 1 1 1}
    }
    two_ghz_first_pulse_lost {0110 {rise 520 fall 520 rise_2g 525 fall_2g 525 drop 3130}} {
        rise_2g_0110 525.00 fall_2g_0110 525.00 stuck_codes {0 0 0 0}
    }
    two_ghz_settled_pulse_lost {0110 {rise 520 fall 520 rise_2g 525 fall_2g 525 drop 4630}} {
        rise_1g_0110 520.00 rise_2g_0110 absent fall_2g_0110 absent stuck_codes {0 0 1 1}
        span_ps {410.00 406.00 0.00 0.00}
    }
    two_ghz_window_inside {0110 {rise 200 fall 200 rise_2g 449 fall_2g 449}} {
        rise_2g_0110 449.00 fall_2g_0110 449.00 stuck_codes {0 0 0 0}
    }
    two_ghz_window_outside {0110 {rise 200 fall 200 rise_2g 451 fall_2g 451}} {
        rise_1g_0110 200.00 rise_2g_0110 absent fall_2g_0110 absent stuck_codes {0 0 1 1}
    }
    one_ghz_under_a_period {0110 {rise 990 fall 990}} {
        rise_1g_0110 990.00 fall_1g_0110 990.00 rise_2g_0110 absent stuck_codes {0 0 1 1}
    }
    one_ghz_over_a_period {0110 {rise 1010 fall 1010}} {
        rise_1g_0110 absent fall_1g_0110 absent rise_2g_0110 absent stuck_codes {1 1 1 1}
    }
    one_ghz_first_pulse_lost {0110 {drop 130}} {
        rise_1g_0110 absent rise_2g_0110 absent stuck_codes {1 1 1 1}
    }
    one_ghz_first_cycle_skipped {1011 {first 300}} {
        rise_1g_1011 110.00 fall_1g_1011 114.00 rise_2g_1011 110.00 fall_2g_1011 114.00
    }
    out_stops_in_two_ghz_settling {0110 {cycles 5}} {rise_1g_0110 140.00 rise_2g_0110 absent stuck_codes {0 0 1 1}}
    out_stops_after_one_ghz {0110 {cycles 3}} {rise_1g_0110 140.00 rise_2g_0110 absent stuck_codes {0 0 1 1}}
    out_stops_in_one_ghz {0110 {cycles 2}} {rise_1g_0110 absent fall_1g_0110 absent stuck_codes {1 1 1 1}}
    glitch_in_one_ghz {0111 {glitch 1050}} {
        rise_1g_0111 absent fall_1g_0111 absent rise_2g_0111 absent stuck_codes {1 1 1 1}
    }
    glitch_in_two_ghz_settling {0111 {glitch 3600}} {
        rise_1g_0111 170.00 rise_2g_0111 170.00 fall_2g_0111 174.00 stuck_codes {0 0 0 0}
    }
    glitch_in_two_ghz_count {0111 {glitch 5150}} {
        rise_1g_0111 170.00 rise_2g_0111 absent fall_2g_0111 absent stuck_codes {0 0 1 1}
    }
    stuck_high {1001 {out high}} {
        rise_1g_1001 absent fall_1g_1001 absent rise_2g_1001 absent fall_2g_1001 absent
        stuck_codes {3 3 3 3} span_ps {0.00 0.00 0.00 0.00} fastest_ps {110.00 114.00 110.00 114.00}
        coarse_swaps {2 2 2 2} fine_swaps {0 0 0 0} duty_distortion_pct 0.80
    }
    stuck_low {0010 {out low}} {
        rise_1g_0010 absent fall_2g_0010 absent
        stuck_codes {1 1 1 1} span_ps {0.00 0.00 0.00 0.00}
        coarse_swaps {0 0 0 0} fine_swaps {1 1 1 1}
    }
    picks_order_a {1011 {rise 50 fall 90 charge 800} 0101 {rise 400 fall 420 charge 700}} {
        fastest_ps {50.00 90.00 50.00 90.00} span_ps {350.00 330.00 350.00 330.00}
        power_max_uw 1080.00 duty_distortion_pct 8.00
    }
    picks_order_b {1011 {rise 420 fall 430 charge 650} 0101 {rise 60 fall 95 charge 900}} {
        fastest_ps {60.00 95.00 60.00 95.00} span_ps {360.00 335.00 360.00 335.00}
        power_max_uw 1200.00 duty_distortion_pct 7.00
    }
    coarse_pair_swapped {1001 {rise 200 fall 204} 1101 {rise 180 fall 184}} {
        coarse_swaps {1 1 1 1} fine_swaps {0 0 0 0} span_ps {90.00 90.00 90.00 90.00}
    }
    coarse_pair_equal {1001 {rise 190 fall 194} 1101 {rise 190 fall 194}} {
        coarse_swaps {1 1 1 1} fine_swaps {0 0 0 0}
    }
    fine_pair_swapped {1110 {rise 140 fall 144} 0110 {rise 130 fall 134}} {
        coarse_swaps {0 0 0 0} fine_swaps {1 1 1 1}
    }
    alias_slower_0.09 {0100 {rise 200.09}} {
        alias_rise_1g_0100 200.09 alias_rise_2g_0100 200.09 alias_fall_1g_0100 204.00
        rise_1g_0101 200.00 alias_spread_ps 0.09
        fastest_ps {110.00 114.00 110.00 114.00} span_ps {90.00 90.00 90.00 90.00}
    }
    alias_faster_0.09 {0100 {fall 203.91}} {
        alias_fall_1g_0100 203.91 alias_fall_2g_0100 203.91 fall_1g_0101 204.00 alias_spread_ps 0.09
    }
    alias_edges_rise_worst {0100 {rise 200.07 fall 204.03}} {alias_spread_ps 0.07}
    alias_edges_fall_worst {0100 {rise 200.03 fall 204.07}} {alias_spread_ps 0.07}
    alias_one_ghz_worst {0100 {rise 200.06 rise_2g 200.02}} {
        alias_rise_1g_0100 200.06 alias_rise_2g_0100 200.02 alias_spread_ps 0.06
    }
    alias_two_ghz_worst {0100 {rise 199.98 rise_2g 199.94}} {
        alias_rise_1g_0100 199.98 alias_rise_2g_0100 199.94 alias_spread_ps 0.06
    }
    alias_and_path_stuck {0101 {out low}} {
        rise_1g_0101 absent alias_rise_1g_0100 absent alias_spread_ps 0.00
        stuck_codes {2 2 2 2} span_ps {0.00 0.00 0.00 0.00} coarse_swaps {1 1 1 1}
    }
    alias_and_path_stuck_at_2g {0101 {cycles 5}} {
        alias_rise_1g_0100 200.00 alias_rise_2g_0100 absent alias_spread_ps 0.00 stuck_codes {0 0 2 2}
    }
    power_next_segment_early {1011 {in_early 0.5}} {power_1g_1011 720.15}
    alias_power_left_out {0100 {charge 900}} {
        power_max_uw 720.00 power_1g_0100 absent alias_spread_ps 0.00
    }
}

# Each swing run has a name, its changes by path or for a zero file, and the
# figures expected. Code 0000 counts once in failing_codes however many of
# its zero tests fail.
set swing_cases {
    swing_base {} {
        failing_codes 0 swing_min_pct 100.00 zero_pass 1
        zero_pass_1011 1 zero_int2_at_switch_pct_1011 100.00 zero_out_max_pct_1011 0.00
        zero_pass_0101 1 zero_int2_at_switch_pct_0101 100.00 zero_out_max_pct_0101 0.00
        zero_int2_at_switch_pct absent zero_out_max_pct absent
        chain_failing_codes 0 chain_swing_min_pct 100.00
        chain_peak_pct_0101 100.00 chain_peak_pct_0111 100.00 chain_peak_pct_1001 100.00 chain_peak_pct_1101 100.00
        chain_peak_pct_0110 absent
    }
    chain_high_89.9 {chain_1001 {high 0.899}} {
        failing_codes 3 swing_min_pct 100.00 chain_failing_codes 3 chain_swing_min_pct 89.90 chain_peak_pct_1001 89.90
    }
    chain_high_90.1 {chain_1001 {high 0.901}} {
        failing_codes 0 chain_failing_codes 0 chain_swing_min_pct 90.10 chain_peak_pct_1001 90.10
    }
    chain_low_10.1 {chain_0111 {low 0.101}} {
        failing_codes 1 chain_failing_codes 1 chain_swing_min_pct 89.90 chain_peak_pct_0111 100.00
    }
    chain_both_drives_fail {1001 {high 0.85} chain_1001 {high 0.88}} {
        failing_codes 3 swing_min_pct 85.00 chain_failing_codes 3 chain_peak_pct_1001 88.00
    }
    chain_other_path {0101 {high 0.85} chain_1001 {high 0.88}} {failing_codes 5 chain_failing_codes 3}
    chain_with_zero {chain_1101 {high 0.88} zero_0101 {hold_level 0.2}} {failing_codes 3 chain_failing_codes 2 zero_pass 0}
    chain_stuck {chain_0101 {out high}} {failing_codes 2 chain_failing_codes 2 chain_swing_min_pct 0.00}
    chain_least_first {chain_0111 {high 0.93} chain_1101 {high 0.95}} {
        chain_swing_min_pct 93.00 chain_peak_pct_0111 93.00 chain_peak_pct_1101 95.00
    }
    chain_least_second {chain_0111 {high 0.95} chain_1101 {high 0.93}} {
        chain_swing_min_pct 93.00 chain_peak_pct_0111 95.00 chain_peak_pct_1101 93.00
    }
    chain_low_cycle_first {chain_1001 {tops {0.92 0.96}}} {chain_failing_codes 0 chain_peak_pct_1001 92.00}
    chain_low_cycle_second {chain_1001 {tops {0.96 0.92}}} {chain_failing_codes 0 chain_peak_pct_1001 92.00}
    chain_one_low_cycle {chain_1001 {tops {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.899}}} {
        failing_codes 3 chain_failing_codes 3 chain_peak_pct_1001 89.90
    }
    chain_in_late {chain_1001 {in_delay 450}} {chain_failing_codes 0 chain_peak_pct_1001 100.00}
    chain_three_rises {chain_1001 {in_delay 800}} {chain_failing_codes 0}
    chain_two_rises {chain_1001 {in_delay 850}} {chain_failing_codes 3}
    swing_high_89.9 {0110 {high 0.899}} {failing_codes 1 swing_min_pct 89.90}
    swing_high_90.1 {0110 {high 0.901}} {failing_codes 0 swing_min_pct 90.10}
    swing_low_10.1 {0110 {low 0.101}} {failing_codes 1 swing_min_pct 89.90}
    swing_low_9.9 {0110 {low 0.099}} {failing_codes 0 swing_min_pct 90.10}
    swing_stuck_high {1001 {out high}} {failing_codes 3 swing_min_pct 0.00 zero_pass 1}
    swing_stuck_low {0010 {out low}} {failing_codes 1 swing_min_pct 0.00 zero_pass 1}
    swing_glitch {0111 {glitch 2150}} {failing_codes 1 swing_min_pct 100.00}
    swing_glitch_settling {0111 {glitch 1150}} {failing_codes 0 swing_min_pct 100.00}
    swing_1.05_periods {0110 {rise 525 fall 525}} {failing_codes 0 swing_min_pct 100.00}
    swing_1.05_periods_low_top {0110 {rise 525 fall 525 high 0.899}} {failing_codes 1 swing_min_pct 89.90}
    swing_1.00_periods {0110 {rise 500 fall 500}} {failing_codes 0 swing_min_pct 100.00}
    swing_first_pulse_lost {0101 {rise 525 fall 525 drop 130}} {failing_codes 0}
    swing_settled_pulse_lost {0101 {rise 525 fall 525 drop 2130}} {failing_codes 2}
    swing_every_other_pulse {0101 {drop {1130 2130}}} {failing_codes 2}
    swing_three_rises {0110 {in_start 400}} {failing_codes 0}
    swing_two_rises {0110 {in_start 600}} {failing_codes 1}
    zero_stays_high {zero_1011 {hold 1600 hold_level 1.0}} {
        zero_pass 0 failing_codes 1 zero_pass_1011 0 zero_out_max_pct_1011 100.00 zero_pass_0101 1
    }
    zero_out_10.1 {zero_1011 {hold_level 0.101}} {zero_pass 0 failing_codes 1 zero_out_max_pct_1011 10.10}
    zero_out_9.9 {zero_1011 {hold_level 0.099}} {zero_pass 1 failing_codes 0 zero_out_max_pct_1011 9.90}
    zero_int2_low {zero_1011 {int2_delay 300}} {
        zero_pass 0 failing_codes 1 zero_int2_at_switch_pct_1011 0.00 zero_out_max_pct_1011 0.00
    }
    zero_int2_89.9 {zero_1011 {int2 0.899}} {zero_pass 0 zero_int2_at_switch_pct_1011 89.90}
    zero_int2_90.1 {zero_1011 {int2 0.901}} {zero_pass 1 zero_int2_at_switch_pct_1011 90.10}
    zero_last_switch_c3 {zero_1011 {late {v(c3) 1460}}} {zero_pass 0 zero_int2_at_switch_pct_1011 0.00}
    zero_last_switch_c0 {zero_1011 {late {v(c0) 1460}}} {zero_pass 0 zero_int2_at_switch_pct_1011 0.00}
    zero_no_switch {zero_1011 {switch 9000}} {zero_pass 0 failing_codes 1}
    zero_in_stops {zero_1011 {in_cycles 3}} {zero_pass 0 failing_codes 1 zero_out_max_pct_1011 0.00}
    zero_hold_1010ps {zero_1011 {switch 1490 int2_delay 150}} {zero_pass 1 zero_int2_at_switch_pct_1011 100.00}
    zero_hold_990ps {zero_1011 {switch 1510 int2_delay 150}} {zero_pass 0 zero_int2_at_switch_pct_1011 100.00}
    zero_1011_fails {zero_1011 {hold_level 0.101}} {
        failing_codes 1 zero_pass 0 zero_pass_1011 0 zero_out_max_pct_1011 10.10
        zero_pass_0101 1 zero_out_max_pct_0101 0.00
    }
    zero_0101_fails {zero_0101 {hold_level 0.101}} {
        failing_codes 1 zero_pass 0 zero_pass_1011 1 zero_out_max_pct_1011 0.00
        zero_pass_0101 0 zero_out_max_pct_0101 10.10
    }
    zero_0101_out_9.9 {zero_0101 {hold_level 0.099}} {
        failing_codes 0 zero_pass 1 zero_pass_0101 1 zero_out_max_pct_0101 9.90
    }
    zero_0101_int2_89.9 {zero_0101 {int2 0.899}} {
        failing_codes 1 zero_pass 0 zero_pass_0101 0 zero_int2_at_switch_pct_0101 89.90 zero_pass_1011 1
    }
    zero_0101_int2_90.1 {zero_0101 {int2 0.901}} {
        failing_codes 0 zero_pass 1 zero_pass_0101 1 zero_int2_at_switch_pct_0101 90.10
    }
    zero_both_fail {zero_1011 {hold_level 0.2} zero_0101 {int2_delay 300}} {
        failing_codes 1 zero_pass 0 zero_pass_1011 0 zero_out_max_pct_1011 20.00
        zero_pass_0101 0 zero_int2_at_switch_pct_0101 0.00
    }
    zero_both_fail_with_a_path {0110 {high 0.899} zero_1011 {hold_level 0.2} zero_0101 {hold_level 0.3}} {
        failing_codes 2 zero_pass 0 zero_out_max_pct_1011 20.00 zero_out_max_pct_0101 30.00
    }
}

# Each window case has a name, the edge times in ps, the start and end of a
# segment and the times kept. A segment keeps an edge at its start and leaves
# out an edge at its end. The files resolve time to 1e-6 ps.
set within_cases {
    at_start         {100.0}         100.0 200.0 {100.0}
    before_start     {99.999999}     100.0 200.0 {}
    at_end           {200.0}         100.0 200.0 {}
    before_end       {199.999999}    100.0 200.0 {199.999999}
    both_edges       {99.999999 100.0 150.0 199.999999 200.0} 100.0 200.0 {100.0 150.0 199.999999}
    segment_at_zero  {0.0 0.5}       0.0   0.5   {0.0}
}

# Each input failure has a name, a bench, the damage to a good run and the pattern of its message
set failure_cases {
    file_missing       delay {delete delay_0110}              {no waveform file \S*delay_0110$}
    file_empty         delay {empty delay_0110}               {empty waveform file \S*delay_0110$}
    file_header_only   delay {header delay_0101}              {delay_0101 has fewer than 2 data rows}
    file_garbled       delay {garble delay_1001}              {delay_1001 line 10: '0.6x' is not a number}
    file_cut_in_row    delay {chop delay_1001}                {delay_1001 line \d+ has 2 values, expected 4}
    file_short         delay {halve delay_1110}               {delay_1110 ends at .* before its tstop}
    time_backwards     delay {backwards delay_1011}           {delay_1011 line \d+: time does not increase}
    header_missing     delay {unheader delay_1011}            {delay_1011 does not start with a header}
    swing_file_missing swing {delete swing_0111}              {no waveform file \S*swing_0111$}
    swing_file_short   swing {halve swing_1101}               {swing_1101 ends at .* before its tstop}
    column_missing     swing {drop_column swing_zero_1011 3}  {swing_zero_1011 has no column v\(xdut.int2\)}
    chain_file_missing swing {delete swing_chain_1001}        {no waveform file \S*swing_chain_1001$}
    chain_file_short   swing {halve swing_chain_0111}         {swing_chain_0111 ends at .* before its tstop}
    chain_file_garbled swing {garble swing_chain_1101}        {swing_chain_1101 line 10: '0.6x' is not a number}
    zero_1011_missing  swing {delete swing_zero_1011}         {no waveform file \S*swing_zero_1011$}
    zero_0101_missing  swing {delete swing_zero_0101}         {no waveform file \S*swing_zero_0101$}
    zero_0101_garbled  swing {garble swing_zero_0101}         {swing_zero_0101 line 10: '0.6x' is not a number}
    zero_0101_short    swing {halve swing_zero_0101}          {swing_zero_0101 ends at .* before its tstop}
    current_missing    delay {drop_column delay_0111 3}       {delay_0111 has no column i\(vdut\)}
    point_missing      delay {delete decode_0100}             {no operating point file \S*decode_0100$}
    point_missing_swing swing {delete decode_1100}            {no operating point file \S*decode_1100$}
    point_garbled      swing {garble_point decode_0011}       {decode_0011: '1.2x' is not a number}
    point_two_rows     delay {double_point decode_0011}       {decode_0011 holds 3 lines}
    point_no_column    delay {drop_column decode_1000 4}      {decode_1000 has no column v\(xdut.c2b\)}
    decode_wrong_enable  delay {point decode_0100 v(xdut.e0) 0.0 v(xdut.e0b) 1.2} \
        {^code 0100 decodes to enables 0100, holds 00; the decode table gives 0101, 00$}
    decode_wrong_hold  swing {point decode_0010 v(xdut.hold1) 0.0} \
        {^code 0010 decodes to enables 0010, holds 00; the decode table gives 0010, 10$}
    decode_enable_89.9 delay {point decode_1111 v(xdut.e2) 1.0788} {^code 1111 leaves v\(xdut.e2\) at 89.9 % of VDD$}
    decode_enable_10.1 swing {point decode_0001 v(xdut.e2) 0.1212} {^code 0001 leaves v\(xdut.e2\) at 10.1 % of VDD$}
    decode_complement  delay {point decode_0110 v(xdut.c1b) 1.2}  {^code 0110 drives v\(xdut.e1\) and its complement both to 1$}
    vdd_missing        delay {unset SIGNOFF_VDD}              {^SIGNOFF_VDD is not set$}
    vdd_garbled        swing {set SIGNOFF_VDD 1.2V}           {^SIGNOFF_VDD '1.2V' is not a supply voltage$}
    dir_missing        swing {unset SIGNOFF_DIR}              {^SIGNOFF_DIR is not set$}
    codebook_no_code   delay {codebook_drop 1101}             {has no row for code 1101$}
    codebook_no_alias  delay {codebook_drop 0100}             {has no row for code 0100$}
    codebook_no_file   delay {codebook_delete}                {^no code book }
    codebook_bad_rank  delay {codebook_rank 0111 x}           {gives code 0111 the rank 'x'}
    codebook_enables   delay {codebook_enables 1000 1000}     {gives code 1000 the enables 1000, the decode table 1001$}
    bench_unknown      power {}                               {^usage: }
    power_one_period   delay {rewrite delay_1011 {in_early 2}}  {delay_1011: only 1 whole periods after the 2nd rising IN crossing$}
    alias_missing      delay {delete delay_0100}              {no waveform file \S*delay_0100$}
    alias_garbled      delay {garble delay_0100}              {delay_0100 line 10: '0.6x' is not a number}
    alias_short        delay {halve delay_0100}               {delay_0100 ends at .* before its tstop}
    alias_slower_0.11  delay {rewrite delay_0100 {rise 200.11 rise_2g 200}} \
        {^alias 0100 differs from its path 0101 by 0.110 ps at 1g \(rise\), 200.11 ps against 200.00 ps, over the 0.1 ps allowed$}
    alias_faster_0.11  delay {rewrite delay_0100 {fall 203.89 fall_2g 204}} \
        {^alias 0100 differs from its path 0101 by 0.110 ps at 1g \(fall\), 203.89 ps against 204.00 ps, over the 0.1 ps allowed$}
    alias_worst_rise   delay {rewrite delay_0100 {rise_2g 200.15 fall_2g 204.12}} \
        {^alias 0100 differs from its path 0101 by 0.150 ps at 2g \(rise\), 200.15 ps against 200.00 ps}
    alias_worst_fall   delay {rewrite delay_0100 {rise_2g 200.12 fall_2g 204.15}} \
        {^alias 0100 differs from its path 0101 by 0.150 ps at 2g \(fall\), 204.15 ps against 204.00 ps}
    alias_stuck        delay {rewrite delay_0100 {out low}}   {^alias 0100 is stuck at 1g \(rise\) while its path 0101 gives 200.00 ps$}
    alias_stuck_at_2g  delay {rewrite delay_0100 {cycles 5}}  {^alias 0100 is stuck at 2g \(rise\) while its path 0101 gives 200.00 ps$}
    path_stuck_alone   delay {rewrite delay_0101 {out low}}   {^path 0101 is stuck at 1g \(rise\) while its alias 0100 gives 200.00 ps$}
}

# Each decode table case has a name, a change to a good table and the pattern of its message
set decode_table_cases {
    no_file      {delete}                       {^no decode table }
    no_header    {line 3 {code,enables,hold}}   {does not start with the header code,enables,hold1,hold2,class$}
    garbled_bits {line 7 0011,10x1,0,0,fine}    {has a garbled row '0011,10x1,0,0,fine'$}
    garbled_hold {line 7 0011,1011,2,0,fine}    {has a garbled row '0011,1011,2,0,fine'$}
    bad_class    {line 7 0011,1011,0,0,slow}    {has a garbled row '0011,1011,0,0,slow'$}
    extra_field  {line 7 0011,1011,0,0,fine,1}  {has a garbled row '0011,1011,0,0,fine,1'$}
    two_rows     {line 7 0010,0010,1,0,fine}    {has two rows for code 0010$}
    no_row       {delete_line 19}               {has no row for code 1111$}
    blocking     {line 8 0100,0101,0,0,blocked} {gives code 0100 the class blocked$}
    zero_passes  {line 4 0000,0000,1,1,fine}    {gives code 0000 the class fine$}
    no_own_path  {line 7 0011,0100,0,0,fine}    {decodes 0011 to 0100, which is no path of its own$}
}

# The code book run gives rise and fall in ps of each code at 1 GHz, with
# aliased codes equal to the path they decode to, and the ranks expected
set codebook_delays {
    0001 {240 260} 0010 {190 190} 0011 {100 130} 0100 {380 400} 0101 {380 400}
    0110 {170 170} 0111 {210 230} 1000 {240 260} 1001 {240 260} 1010 {150 150}
    1011 {100 130} 1100 {300 280} 1101 {300 280} 1110 {120 200} 1111 {180 176}
}
set codebook_ranks {
    0011 1 1011 2 1010 3 1110 4 0110 5 1111 6 0010 7 0111 8
    0001 9 1000 10 1001 11 1100 12 1101 13 0100 14 0101 15
}
