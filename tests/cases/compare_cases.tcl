# Figure comparison test cases

# Figures of a first run, as a post log prints them
set base_figures {
    rise_1g_0101 400.60
    fastest_ps 189.66
    fastest_ps 186.55
    power_1g_0101 141.89
    coarse_swaps 0
    failing_codes 8
}

# Each case has a name, the options, the changes to the second run (a
# figure and its value, or a line to append), the exit status expected and
# a pattern of the output's last line or of the error
set compare_cases {
    equal            {}              {}                              0 {^compare: 0 figures differ}
    delay_at_limit   {}              {rise_1g_0101 400.65}           0 {^compare: 0 figures differ}
    delay_past_limit {}              {rise_1g_0101 400.66}           1 {^compare: 1 figures differ}
    delay_below      {}              {rise_1g_0101 400.54}           1 {^compare: 1 figures differ}
    second_place     {}              {fastest_ps#2 186.61}           1 {^compare: 1 figures differ}
    first_place      {}              {fastest_ps#1 189.60}           1 {^compare: 1 figures differ}
    power_at_limit   {}              {power_1g_0101 142.03}          0 {^compare: 0 figures differ}
    power_past_limit {}              {power_1g_0101 142.04}          1 {^compare: 1 figures differ}
    count_changed    {}              {failing_codes 7}               1 {^compare: 1 figures differ}
    zero_changed     {}              {coarse_swaps 1}                1 {^compare: 1 figures differ}
    wider_tolerance  {--ps 0.5 --pct 0.5} {rise_1g_0101 401.10 power_1g_0101 142.59} 0 {^compare: 0 figures differ by more than 0.5 ps or 0.5 %$}
    wider_past       {--ps 0.5 --pct 0.5} {rise_1g_0101 401.11}  1 {^compare: 1 figures differ by more than 0.5 ps or 0.5 %$}
    extra_figure     {}              {+ {span_ps 210.95}}            1 {^compare: 1 figures differ}
    extra_common     {--common}      {+ {span_ps 210.95}}            0 {^compare: 0 figures differ}
    missing_figure   {}              {- power_1g_0101}               1 {^compare: 1 figures differ}
    garbled_value    {}              {+ {span_ps 210.9x}}            2 {line 7 is not a figure: 'span_ps = 210.9x'$}
    garbled_line     {}              {+ {span_ps: 210.95}}           2 {line 7 is not a figure}
    measure_note     {}              {note {path 0101 is stuck}}     0 {^compare: 0 figures differ}
    runner_note      {}              {note3 {ngspice swing.sp}}      0 {^compare: 0 figures differ}
    other_note       {}              {note2 {path 0101 is stuck}}    2 {line 7 is not a figure: 'signoff: path 0101 is stuck'$}
    empty_file       {}              {empty}                         2 {holds no figure$}
    missing_file     {}              {delete}                        2 {^compare: no figure file }
    bad_tolerance    {--ps x}        {}                              2 {^compare: --ps needs a tolerance, not 'x'$}
    unknown_option   {--fast}        {}                              2 {^compare: usage: }
}

# Figure files of two runs where each holds a figure the other lacks
set side_files {compare_sides_first.figures compare_sides_second.figures}

# Each one-sided case has a name, the options, the exit status expected and
# the lines the report must hold, each under a name
set side_cases {
    one_side {} 1 {
        only_first  {MISS   span_ps is only in the first}
        only_second {MISS   stuck_codes is only in the second}
        order       {equal  rise_1g_0101 400.60 against 400.62, 0.020 ps}
        count       {compare: 2 figures differ by more than 0.05 ps or 0.1 %}
    }
    one_side_common {--common} 0 {
        only_first  {only   span_ps in the first}
        only_second {only   stuck_codes in the second}
        count       {compare: 0 figures differ by more than 0.05 ps or 0.1 %}
    }
}
