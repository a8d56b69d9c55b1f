kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "voter_vectors"
figure = "voter.vectors"
min = 8
max = 8
about = "input vectors applied to the voter"

[[spec]]
name = "voter_errors_mc"
figure = "voter.errors"
max = 0
samples = 200
about = "input vectors whose output settles on the wrong side of VDD/2, under mismatch"

[[spec]]
name = "voter_threshold_mc"
figure = "voter.threshold_frac"
min = 0.35
max = 0.65
samples = 3
about = "switching threshold of the deciding input under mismatch, as a fraction of VDD"

[[spec]]
name = "filter_pass_mc"
figure = "filter.pass_peak_frac"
min = 0.9
samples = 200
about = "peak of Y for an isolated 1 ns pulse on A, under mismatch"
