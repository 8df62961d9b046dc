# Design failures: tracking logic

## A comment was read as a Verilator pragma

`verilator --lint-only -Wall` on bench/cosim/hp_loop_logic.sv stopped with BADVLTPRAGMA. A line
comment that began with the word "Verilator" was parsed as a `// verilator ...` directive. The
comment was reworded so that it no longer starts with that word, and the lint now passes clean.

## The co-simulation vectors were narrower than their fields

The same lint reported WIDTHEXPAND on the input unpacking. The input fields (k_track, fine_preset,
pol, early, enable, rst_n, ckr) add up to 18 bits and the outputs (locked, rail, tracking, inj_en,
pol_q, early_q, fine) to 15 bits, one more than the 17 and 14 first planned. din was widened to
[17:0] and dout to [14:0], and the bridge lists in bench/cosim/hp_loop_logic.inc follow that order.

## vlnggen gave the library no name

The first run of bench/cosim/build.sh found no verilated.so. vlnggen takes its output name from the
first argument that ends in ".v", and with only .sv sources it wrote a file named ".so". build.sh
now takes the single library that vlnggen leaves in its work folder and renames it to
hp_loop_logic.so, and it fails with the vlnggen log if there is none.
