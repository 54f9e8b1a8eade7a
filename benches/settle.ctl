* Time after settle_from until settle_wave stays within settle_band of settle_final, up to settle_to

* An instant past the run would read as settled, so check the window first.
let settle_points = length(time)
let settle_end = time[settle_points - 1]
if settle_from < time[0] | settle_to > settle_end * (1 + 1e-9) | settle_from >= settle_to
  echo "settle: $&settle_from s to $&settle_to s is not inside the run, which ends at $&settle_end s, run stopped"
  quit 1
end

* mark the samples of the window outside the band
let settle_never = 1e-3
let settle_inside = (time ge settle_from) * (time le settle_to)
let settle_outside = settle_inside * (abs(settle_wave - settle_final) gt settle_band * abs(settle_final))
let settle_order = vector(settle_points) + 1
let settle_last = vecmax(settle_outside * settle_order) - 1
let settle_final_index = vecmax(settle_inside * settle_order) - 1

* The wave leaves the band for the last time before the next sample, so count to that sample.
* A wave still outside at the end of the window never settled, and reads 1000 us.
if settle_last < 0
  let settle_time = 0
else
  if settle_last >= settle_final_index
    let settle_time = settle_never
  else
    let settle_time = time[settle_last + 1] - settle_from
  end
end
