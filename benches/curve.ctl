* Cutoff over vc, from curve_low in curve_points steps of curve_step

* Keep the curve in the const plot, so that it survives every new AC plot.
setplot const
let curve_vc = vector(curve_points)
let curve_f3db = vector(curve_points)
let curve_index = 0

while curve_index < curve_points

  * sweep at the next control voltage
  setplot const
  let curve_vc[curve_index] = curve_low + curve_step * curve_index
  let point_vc = curve_vc[curve_index]
  alter vvc dc = point_vc
  ac dec 100 1k 100meg

  * find the -3 dB point against the 1 kHz gain
  let point_gain = db(v(outp) - v(outn))
  let point_drop = point_gain - point_gain[0] + 3
  let point_f3db = -1
  meas ac point_f3db when point_drop=0 fall=1 > /dev/null

  * A failed meas keeps the value it had, so test for the sentinel and stop.
  if point_f3db <= 0
    echo "curve: no -3 dB point between 1 kHz and 100 MHz at vc $&point_vc V, run stopped"
    quit 1
  end
  let curve_f3db[curve_index] = point_f3db
  echo "curve: vc $&point_vc V, -3 dB at $&point_f3db Hz"
  let curve_index = curve_index + 1
end
