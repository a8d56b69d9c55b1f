* stave_maj3_1 voter: truth table and switching threshold of each deciding input

.param period=2n
.param edge=50p
.csparam period={period}

* CELL AND LOAD
xdut y a b c vdd vss stave_maj3_1
cy y 0 5f

* SUPPLIES AND INPUTS
* The pulses count through vector k = 4A + 2B + C from k * period to (k + 1) * period, and the DC values are
* what the threshold sweeps set.
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 dc 0 pulse(0 {vdd} {4 * period} {edge} {edge} {4 * period - edge} {8 * period})
vb b 0 dc 0 pulse(0 {vdd} {2 * period} {edge} {edge} {2 * period - edge} {4 * period})
vc c 0 dc 0 pulse(0 {vdd} {period} {edge} {edge} {period - edge} {2 * period})

.control
set num_threads=1
set numdgt=8

* Every vector used after an analysis is made here first, in the constant plot, where the later plots still see it.
let seen = vector(8) * 0
let vectors = 0
let errors = 0
let reads = 0
let supply = 0
let half = 0
let stop = 8 * period

* TRUTH TABLE
* The inputs read at the end of each vector give both the vector and the expected output, so a skipped or
* repeated vector lowers vectors. Each pass unsets what it read, so a failed measure cannot reuse the last pass.
tran 5p $&stop 0 5p
let supply = v(vdd)[0]
let half = supply / 2

while reads < 8
  * Levels at the end of the vector
  let at = (reads + 1) * period - 100p
  meas tran level_a find v(a) at=$&at
  meas tran level_b find v(b) at=$&at
  meas tran level_c find v(c) at=$&at
  meas tran level_y find v(y) at=$&at

  * Vector, majority and verdict
  let high_a = level_a gt half
  let high_b = level_b gt half
  let high_c = level_c gt half
  let majority = (high_a + high_b + high_c) ge 2
  let code = 4 * high_a + 2 * high_b + high_c
  let vectors = vectors + (seen[code] eq 0)
  let seen[code] = 1
  let errors = errors + ((level_y gt half) ne majority)
  let reads = reads + 1
  unlet level_a level_b level_c level_y high_a high_b high_c majority code
end

print vectors
print errors

* THRESHOLDS
* Order: A with (B, C) = (0, 1) and (1, 0), B with (A, C) = (0, 1) and (1, 0), C with (A, B) = (0, 1) and (1, 0).
* Each value is the deciding input's level where Y rises through VDD/2, over VDD, interpolated on a 1 mV sweep.

* A deciding, B low, C high
alter vb dc = 0
alter vc dc = supply
dc va 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac

* A deciding, B high, C low
alter vb dc = supply
alter vc dc = 0
dc va 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac

* B deciding, A low, C high
alter va dc = 0
alter vc dc = supply
dc vb 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac

* B deciding, A high, C low
alter va dc = supply
alter vc dc = 0
dc vb 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac

* C deciding, A low, B high
alter va dc = 0
alter vb dc = supply
dc vc 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac

* C deciding, A high, B low
alter va dc = supply
alter vb dc = 0
dc vc 0 $&supply 1m
meas dc crossing when v(y)=$&half rise=1
let threshold_frac = crossing / supply
print threshold_frac
.endc
.end
