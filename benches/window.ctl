* Average, least and greatest of window_wave from window_from to window_to

* A measure past the end of the run reads zero instead of failing, so check the window first.
let window_end = time[length(time) - 1]
if window_from < time[0] | window_to > window_end * (1 + 1e-9) | window_from >= window_to
  echo "window: $&window_from s to $&window_to s is not inside the run, which ends at $&window_end s, run stopped"
  quit 1
end

* measure
let window_avg = -1000
let window_min = -1000
let window_max = -1000
meas tran window_avg avg window_wave from=$&window_from to=$&window_to > /dev/null
meas tran window_min min window_wave from=$&window_from to=$&window_to > /dev/null
meas tran window_max max window_wave from=$&window_from to=$&window_to > /dev/null

* A failed meas keeps the value it had, so test for the sentinel and stop.
if window_avg = -1000 | window_min = -1000 | window_max = -1000
  echo "window: a measure from $&window_from s to $&window_to s failed, run stopped"
  quit 1
end
