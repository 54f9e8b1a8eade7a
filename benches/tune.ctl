* Cutoff search on vc

* Keep the search state in the const plot, so that it survives every new AC plot.
setplot const
let tune_target = 2.1e6
let tune_lo = 0.2
let tune_hi = 1.8
let tune_vc = 0
let tune_f3 = 0
let tune_f3_lo = 0
let tune_f3_hi = 0
let tune_count = 0
let tune_done = 0
let tune_rerun_low = 0
let tune_end = 0
let tuned_vc = 0
let f3db = 0

while tune_done = 0

  * pick the next control voltage
  if tune_rerun_low = 1
    let tune_vc = 0.2
  else
    if tune_count = 0
      let tune_vc = 0.2
    else
      if tune_count = 1
        let tune_vc = 1.8
      else
        let tune_vc = (tune_lo + tune_hi) / 2
      end
    end
  end

  * sweep and find the -3 dB point
  alter vvc dc = tune_vc
  ac dec 100 1k 100meg
  let tune_gain = db(v(outp) - v(outn))
  let tune_drop = tune_gain - tune_gain[0] + 3
  let tune_meas_f3 = -1
  meas ac tune_meas_f3 when tune_drop=0 fall=1 > /dev/null

  * A failed meas keeps the value it had, so test for the sentinel and stop.
  if tune_meas_f3 <= 0
    echo "tune: no -3 dB point between 1 kHz and 100 MHz at vc $&tune_vc V, run stopped"
    quit 1
  end
  let tune_f3 = tune_meas_f3

  * check the bracket after both ends
  if tune_rerun_low = 1
    let tune_done = 1
  else
    if tune_count = 0
      let tune_f3_lo = tune_f3
    end
    if tune_count = 1
      let tune_f3_hi = tune_f3
      if tune_f3_lo >= tune_target | tune_f3_hi <= tune_target
        if $?tune_report_end
          let tune_end = 1
          if abs(ln(tune_f3_lo / tune_target)) < abs(ln(tune_f3_hi / tune_target))
            let tune_rerun_low = 1
          else
            let tune_done = 1
          end
        else
          echo "tune: 2.1 MHz is not bracketed, -3 dB at $&tune_f3_lo Hz for vc 0.2 V and $&tune_f3_hi Hz for vc 1.8 V, run stopped"
          quit 1
        end
      end
    end

    * bisect, higher vc gives higher cutoff
    if tune_count > 1
      if tune_f3 < tune_target
        let tune_lo = tune_vc
      else
        let tune_hi = tune_vc
      end
    end
    if tune_count = 17
      let tune_done = 1
    end
    let tune_count = tune_count + 1
  end
end

* hand the result to the deck
let tuned_vc = tune_vc
let f3db = tune_f3
if tune_end = 1
  echo "tune: 2.1 MHz is out of reach, the end reached is reported"
  echo "vc_v = $&tuned_vc"
end
