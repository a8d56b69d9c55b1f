* stave_maj3_1 switching threshold of each deciding input, by bisection on operating points

* scripts/voter_threshold.py puts its preamble in place of the title: models, temperature, netlist and supplies.
xdut y a b c vdd vss stave_maj3_1

va a 0 0
vb b 0 0
vc c 0 0

.control
set num_threads=1
set numdgt=12

* CASES
* Order: A with (B, C) = (0, 1) and (1, 0), B with (A, C) = (0, 1) and (1, 0), C with (A, B) = (0, 1) and (1, 0).
* Case k moves the input whose deciding entry is 1 and holds the other two at the held fraction of VDD.
compose deciding_a values 1 1 0 0 0 0
compose deciding_b values 0 0 1 1 0 0
compose deciding_c values 0 0 0 0 1 1
compose held_a values 0 0 0 1 0 1
compose held_b values 0 1 0 0 1 0
compose held_c values 1 0 1 0 0 0

* Every vector used after an analysis is made here first, in the constant plot, where the later plots still see it.
let supply = 0
let half = 0
let k = 0
let pass = 0
let low = 0
let high = 0
let middle = 0
let y_low = 0
let y_high = 0

op
let supply = v(vdd)
let half = supply / 2

* BISECTION
* Passes 0 and 1 read Y with the deciding input at each rail, so the script can refuse a case that never crosses
* VDD/2 instead of taking the end of the bracket. The 24 halvings after them leave a bracket under 0.1 uV.
while k < 6
  let low = 0
  let high = supply
  let pass = 0
  while pass < 26
    * Next level of the deciding input
    let middle = (low + high) / 2
    if pass eq 0
      let middle = 0
    end
    if pass eq 1
      let middle = supply
    end

    * Inputs and operating point
    * alter takes the vectors themselves, since $& would pass only six significant digits.
    let level_a = deciding_a[k] * middle + (1 - deciding_a[k]) * held_a[k] * supply
    let level_b = deciding_b[k] * middle + (1 - deciding_b[k]) * held_b[k] * supply
    let level_c = deciding_c[k] * middle + (1 - deciding_c[k]) * held_c[k] * supply
    alter va dc = level_a
    alter vb dc = level_b
    alter vc dc = level_c
    op

    * Rails or halving
    if pass eq 0
      let y_low = v(y)
    end
    if pass eq 1
      let y_high = v(y)
    end
    if pass gt 1
      if v(y) gt half
        let high = middle
      else
        let low = middle
      end
    end
    let pass = pass + 1
  end

  * Result line
  * echo keeps six significant digits, 1e-6 of VDD, far inside the tolerance of the comparison.
  let threshold_frac = (low + high) / 2 / supply
  echo "stave $&k $&threshold_frac $&y_low $&y_high $&supply"
  let k = k + 1
end
.endc
.end
