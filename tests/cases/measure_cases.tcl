# Measure test cases

# Supply of the synthetic runs in V
set vdd 1.2

# Enables and class of every code, from the architecture's code table
set code_table {
    0000 0000 blocked
    0001 1001 coarse
    0010 0010 fine
    0011 1011 fine
    0100 0101 coarse
    0101 0101 coarse
    0110 0110 fine
    0111 0111 coarse
    1000 1001 coarse
    1001 1001 coarse
    1010 1010 fine
    1011 1011 fine
    1100 1101 coarse
    1101 1101 coarse
    1110 1110 fine
    1111 1111 fine
}

# Code book order of the synthetic runs, fastest first
set base_order {1011 0011 1010 1110 0110 1111 0010 0111 0001 1001 1000 1101 1100 0100 0101}

# Waveform of every file unless a case changes it. Delays in ps, where rise
# and fall grow by step for each place in base_order. OUT levels are fractions
# of VDD, current is the steady supply current in uA and charge the charge
# drawn at each rising IN edge in fC. A case may also give cycle 1 its own
# delay (first), stop OUT after some cycles (cycles), add a 50 ps pulse on
# OUT (glitch, its start in ps), or start IN late (in_start, ps) and stop it
# after some cycles (in_cycles).
set base {rise 100 fall 104 step 10 high 1.0 low 0.0 out toggle current 100 charge 500}

# The zero file switches code 1011 to 0000 at switch ps, or later for the
# columns in late. INT2 follows IN by int2_delay ps at int2 of VDD, and OUT
# goes to hold_level of VDD at hold ps and stays there.
set zero_base {code 1011 switch 1370 late {} int2_delay 50 int2 1.0 hold 1500 hold_level 0.0}

# Each delay run has a name, its changes by code or by frequency_code, and
# the figures expected. A figure expected as absent must not be printed.
set delay_cases {
    base {} {
        fastest_ps {110.00 114.00 110.00 114.00} span_ps {140.00 140.00 140.00 140.00}
        coarse_swaps {0 0 0 0} fine_swaps {0 0 0 0} stuck_codes {0 0 0 0}
        rise_1g_1011 110.00 fall_2g_0101 254.00 power_1g_1011 720.00
        power_max_uw 720.00 duty_distortion_pct 0.80
    }
    delay_1p2_periods {2g_0110 {rise 600 fall 600}} {
        rise_2g_0110 600.00 fall_2g_0110 600.00 rise_1g_0110 150.00
        span_ps {140.00 140.00 490.00 486.00} fine_swaps {0 0 1 1}
    }
    delay_just_under_2T {2g_0110 {rise 990 fall 990}} {
        rise_2g_0110 990.00 fall_2g_0110 990.00 stuck_codes {0 0 0 0}
    }
    delay_just_over_2T {2g_0110 {rise 1010 fall 1010}} {
        rise_2g_0110 absent fall_2g_0110 absent stuck_codes {0 0 1 1} span_ps {140.00 140.00 0.00 0.00}
    }
    cycle_one_skipped {1011 {first 300}} {
        rise_1g_1011 110.00 fall_1g_1011 114.00 rise_2g_1011 110.00 fall_2g_1011 114.00
    }
    out_three_cycles {2g_0110 {cycles 3}} {rise_2g_0110 150.00 fall_2g_0110 154.00 stuck_codes {0 0 0 0}}
    out_two_cycles {2g_0110 {cycles 2}} {rise_2g_0110 absent fall_2g_0110 absent stuck_codes {0 0 1 1}}
    out_glitch {1g_0111 {glitch 1050}} {
        rise_1g_0111 absent fall_1g_0111 absent rise_2g_0111 180.00 stuck_codes {1 1 0 0}
        duty_distortion_pct 0.80
    }
    out_extra_edge_at_end {1g_0111 {glitch 3900}} {
        rise_1g_0111 absent fall_1g_0111 absent stuck_codes {1 1 0 0}
    }
    stuck_high {1001 {out high}} {
        rise_1g_1001 absent fall_1g_1001 absent rise_2g_1001 absent fall_2g_1001 absent
        stuck_codes {1 1 1 1} span_ps {0.00 0.00 0.00 0.00} fastest_ps {110.00 114.00 110.00 114.00}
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
    coarse_pair_swapped {1001 {rise 220 fall 224} 1101 {rise 200 fall 204}} {
        coarse_swaps {1 1 1 1} fine_swaps {0 0 0 0} span_ps {140.00 140.00 140.00 140.00}
    }
    coarse_pair_equal {1001 {rise 210 fall 214} 1101 {rise 210 fall 214}} {
        coarse_swaps {1 1 1 1} fine_swaps {0 0 0 0}
    }
    fine_pair_swapped {1110 {rise 150 fall 154} 0110 {rise 140 fall 144}} {
        coarse_swaps {0 0 0 0} fine_swaps {1 1 1 1}
    }
}

# Each swing run has a name, its changes by code or for the zero file, and the figures expected
set swing_cases {
    swing_base {} {
        failing_codes 0 swing_min_pct 100.00 zero_pass 1
        zero_int2_at_switch_pct 100.00 zero_out_max_pct 0.00
    }
    swing_high_89.9 {0110 {high 0.899}} {failing_codes 1 swing_min_pct 89.90}
    swing_high_90.1 {0110 {high 0.901}} {failing_codes 0 swing_min_pct 90.10}
    swing_low_10.1 {0110 {low 0.101}} {failing_codes 1 swing_min_pct 89.90}
    swing_low_9.9 {0110 {low 0.099}} {failing_codes 0 swing_min_pct 90.10}
    swing_stuck_high {1001 {out high}} {failing_codes 1 swing_min_pct 0.00 zero_pass 1}
    swing_stuck_low {0010 {out low}} {failing_codes 1 swing_min_pct 0.00 zero_pass 1}
    swing_glitch {0111 {glitch 1150}} {failing_codes 1 swing_min_pct 100.00}
    swing_two_windows {0110 {in_start 800}} {failing_codes 0}
    swing_one_window {0110 {in_start 1300}} {failing_codes 1}
    zero_stays_high {zero {hold 1600 hold_level 1.0}} {
        zero_pass 0 failing_codes 1 zero_out_max_pct 100.00
    }
    zero_out_10.1 {zero {hold_level 0.101}} {zero_pass 0 failing_codes 1 zero_out_max_pct 10.10}
    zero_out_9.9 {zero {hold_level 0.099}} {zero_pass 1 failing_codes 0 zero_out_max_pct 9.90}
    zero_int2_low {zero {int2_delay 300}} {
        zero_pass 0 failing_codes 1 zero_int2_at_switch_pct 0.00 zero_out_max_pct 0.00
    }
    zero_int2_89.9 {zero {int2 0.899}} {zero_pass 0 zero_int2_at_switch_pct 89.90}
    zero_int2_90.1 {zero {int2 0.901}} {zero_pass 1 zero_int2_at_switch_pct 90.10}
    zero_last_switch_c3 {zero {late {v(c3) 1460}}} {zero_pass 0 zero_int2_at_switch_pct 0.00}
    zero_last_switch_c0 {zero {late {v(c0) 1460}}} {zero_pass 0 zero_int2_at_switch_pct 0.00}
    zero_no_switch {zero {switch 9000}} {zero_pass 0 failing_codes 1}
    zero_in_stops {zero {in_cycles 3}} {zero_pass 0 failing_codes 1 zero_out_max_pct 0.00}
    zero_hold_1010ps {zero {switch 1490 int2_delay 150}} {zero_pass 1 zero_int2_at_switch_pct 100.00}
    zero_hold_990ps {zero {switch 1510 int2_delay 150}} {zero_pass 0 zero_int2_at_switch_pct 100.00}
}

# Each input failure has a name, a bench, the damage to a good run and the pattern of its message
set failure_cases {
    file_missing       delay {delete delay_2g_0110}           {no waveform file \S*delay_2g_0110$}
    file_empty         delay {empty delay_2g_0110}            {empty waveform file \S*delay_2g_0110$}
    file_header_only   delay {header delay_1g_0101}           {delay_1g_0101 has fewer than 2 data rows}
    file_garbled       delay {garble delay_1g_1001}           {delay_1g_1001 line 10: '0.6x' is not a number}
    file_cut_in_row    delay {chop delay_1g_1001}             {delay_1g_1001 line \d+ has 2 values, expected 4}
    file_short         delay {halve delay_2g_1110}            {delay_2g_1110 ends at .* before its tstop}
    time_backwards     delay {backwards delay_1g_0011}        {delay_1g_0011 line \d+: time does not increase}
    header_missing     delay {unheader delay_1g_0011}         {delay_1g_0011 does not start with a header}
    column_missing     swing {drop_column swing_2g_zero 3}    {swing_2g_zero has no column v\(xdut.int2\)}
    current_missing    delay {drop_column delay_1g_0111 3}    {delay_1g_0111 has no column i\(vdut\)}
    vdd_missing        delay {unset SIGNOFF_VDD}              {^SIGNOFF_VDD is not set$}
    vdd_garbled        swing {set SIGNOFF_VDD 1.2V}           {^SIGNOFF_VDD '1.2V' is not a supply voltage$}
    dir_missing        swing {unset SIGNOFF_DIR}              {^SIGNOFF_DIR is not set$}
    codebook_no_code   delay {codebook_drop 1101}             {has no row for code 1101$}
    codebook_no_fine   delay {codebook_drop 0010}             {has no row for code 0010$}
    codebook_no_file   delay {codebook_delete}                {^no code book }
    codebook_bad_rank  delay {codebook_rank 0111 x}           {gives code 0111 the rank 'x'}
    bench_unknown      power {}                               {^usage: }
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
