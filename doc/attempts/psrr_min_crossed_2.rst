psrr_min over the crossings, attempt 2: 20 pF output filter
===========================================================

Change against attempt 1: 20 pF, four MIM units.

Runs: the psrr bench at the same three points, code 63, schematic; then ``signoff sim
signoff/arnbg.toml startup dip idd --schematic`` at the locked corners.

Result: the least PSRR was 42.0 dB (x_ff_rw_nw_cb, -40 C, code 63) and 44.8
and 44.9 dB at the other two, met, but
the startup row was missed: 21.5 us at slow_cold_crossed, 105 C, 3.0 V,
against 20 us, because VREF settles with the time constant of R3 and the
filter. Rejected for the specification's startup row.
