# ---------------------------------------------------------------------------
# wave.test.tcl  wrdata reader on good and broken files
# ---------------------------------------------------------------------------

source [file join $hp::test::root bench lib wave.tcl]

# ---------------------------------------------------------------------------
# good files
# ---------------------------------------------------------------------------

expect_equal wave.names        { dict keys [hp::wave::read [case_file wave_small.txt]] } {time v(a0) v(b0)}
expect_equal wave.rows         { llength [dict get [hp::wave::read [case_file wave_small.txt]] v(b0)] } 4
expect_near  wave.value        { lindex [dict get [hp::wave::read [case_file wave_small.txt]] v(b0)] 2 } 0.8 1e-12
expect_near  wave.time         { lindex [dict get [hp::wave::read [case_file wave_small.txt]] time] 3 } 3e-12 1e-24
expect_equal wave.ramp_rows    { llength [dict get [hp::wave::read [case_file wave_ramp.txt]] time] } 31
expect_near  wave.vector       { lindex [hp::wave::vector [hp::wave::read [case_file wave_ramp.txt]] v(a0)] 4 } 1.62 1e-12

# ---------------------------------------------------------------------------
# missing and broken files
# ---------------------------------------------------------------------------

expect_error wave.missing      { hp::wave::read [case_file no_such_wave.txt] }  "*no such file*"
expect_error wave.directory    { hp::wave::read $hp::test::cases }         "*not a regular file*"
expect_error wave.empty        { hp::wave::read [case_file wave_empty.txt] }    "*file is empty*"
expect_error wave.header_only  { hp::wave::read [case_file wave_header_only.txt] } "*0 data row(s), at least 2*"
expect_error wave.one_row      { hp::wave::read [case_file wave_one_row.txt] }  "*1 data row(s), at least 2*"
expect_error wave.no_header    { hp::wave::read [case_file wave_no_header.txt] } "*line 1 holds numbers*wr_vecnames*"
expect_error wave.duplicate    { hp::wave::read [case_file wave_duplicate.txt] } "*'v(a0)' appears twice*"
expect_error wave.text_field   { hp::wave::read [case_file wave_text_field.txt] } "*line 4: field 3 'abc' is not a decimal number*"
expect_error wave.nan          { hp::wave::read [case_file wave_nan.txt] }      "*line 4: field 2 'nan' is not a decimal number*"
expect_error wave.octal        { hp::wave::read [case_file wave_octal.txt] }    "*line 4: field 2 '010' is not a decimal number*"
expect_error wave.overflow     { hp::wave::read [case_file wave_overflow.txt] } "*line 4: v(a0) holds *beyond double range*"
expect_error wave.ragged       { hp::wave::read [case_file wave_ragged.txt] }   "*line 4: 2 fields where the header names 3*"
expect_error wave.blank_line   { hp::wave::read [case_file wave_blank_line.txt] } "*line 4: blank line inside the data*"
expect_error wave.backwards    { hp::wave::read [case_file wave_backwards.txt] } "*line 4: time * does not increase*"
expect_equal wave.repeated     { llength [dict get [hp::wave::read [case_file wave_repeated.txt]] time] } 3
expect_equal wave.repeated_last { expr {[lindex [dict get [hp::wave::read [case_file wave_repeated_values.txt]] v(a0)] 1] == 0.6} } 1
expect_error wave.no_vector    { hp::wave::vector [hp::wave::read [case_file wave_small.txt]] v(a1) } "*no vector 'v(a1)'*"
