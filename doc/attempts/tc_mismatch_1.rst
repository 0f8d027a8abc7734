tc_mismatch, attempt 1: large pair with bodies on vdd
=====================================================

Sizing, against the first cut:

- amplifier pair 200u by 10u (10 fingers), bodies on vdd;
- loads 4u by 40u, second stage four 4u by 40u;
- mirror outputs into a, b and vref 6u by 30u, master four units, other
  outputs 2u by 10u, xpvc1 10u by 10u;
- compensation 125u by 125u.

Runs: signoff run signoff/arnbg.toml on that sizing, with the drawn qarray,
rnet and squarer extracted, no rshunt.

Result: tc_mismatch 23.8 ppm/C at 3 sigma over 28 of 30 samples (mean 8.3,
sigma 5.2); two trim sweeps stopped on the extracted dummies. Met, but
psrr_10k fell to 32.6 to 35.0 dB at every corner, startup_mismatch reached
23.1 us (tt, 105 C, sample 24), startup 21.9 us at fast_hot, 105 C, 3.0 V,
and the squarer's xnbias had -12 mV of saturation margin at ss, rppd bcs,
105 C, 3.0 V. Rejected for the specification's rows.

Cause of the PSRR loss: the pair's gate-to-well capacitance couples the
supply into a and b, whose impedances differ; with the bodies on the tail
the same bench gave 66.0 dB at tt. Cause of the margin loss: the 2u by 10u
IB copy carried 3 % more than the 6u by 30u core outputs at their lower
source-drain voltage.
