kindly_load settling of 0.8 V to 1.2 V reference steps

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 pwl(0 0.8 150u 0.8 150.1u 1.2 300u 1.2 300.1u 0.8)
Rref refsrc ref 5k

* BUFFER AND LOAD
xdut vdd 0 ref vout vout kindly_load
Vload vout load 0
Cload load 0 {cload}

.control
save v(vout) v(ref) i(vload)
tran 20n 450u
let error = abs(v(vout) - v(ref))
wrdata settle.dat v(vout) v(ref)

* BAND ENTRY
* The last crossing of 4 mV before the next step is the entry into the band. A window that
* ends outside the band, or a failed measure (preset left at -1), gives no figure. A measure
* past the end of the data reads 0, so a run cut short is refused first.
let complete = time[length(time) - 1] gt 449.9e-6
let rise_entry = -1
let rise_peak = -1
let rise_end_error = -1
meas tran rise_entry when error=4e-3 cross=last from=150u to=300u > /dev/null
meas tran rise_peak max error from=150u to=300u > /dev/null
meas tran rise_end_error find error at=299.9u > /dev/null

let source_peak = -1
let sink_peak = 1
meas tran source_peak max i(vload) from=150u to=300u > /dev/null
meas tran sink_peak min i(vload) from=300u to=450u > /dev/null

let fall_entry = -1
let fall_peak = -1
let fall_end_error = -1
meas tran fall_entry when error=4e-3 cross=last from=300u to=450u > /dev/null
meas tran fall_peak max error from=300u to=450u > /dev/null
meas tran fall_end_error find error at=449.9u > /dev/null

* RISING STEP
if ~complete | rise_peak < 0 | rise_end_error < 0 | rise_end_error >= 4e-3
  echo settle: no rising figure because the output ends outside the band or the run stopped early
else
  if rise_peak < 4e-3
    let rise_us = 0
    print rise_us
  else
    if rise_entry < 0
      echo settle: no rising figure because the band entry was not found
    else
      let rise_us = (rise_entry - 150e-6)*1e6
      print rise_us
    end
  end
end

* FALLING STEP
if ~complete | fall_peak < 0 | fall_end_error < 0 | fall_end_error >= 4e-3
  echo settle: no falling figure because the output ends outside the band or the run stopped early
else
  if fall_peak < 4e-3
    let fall_us = 0
    print fall_us
  else
    if fall_entry < 0
      echo settle: no falling figure because the band entry was not found
    else
      let fall_us = (fall_entry - 300e-6)*1e6
      print fall_us
    end
  end
end

* OUTPUT DRIVE
if ~complete | source_peak < 0 | sink_peak > 0
  echo settle: no drive figure because the run stopped early or a current measure failed
else
  let source_ma = source_peak*1e3
  let sink_ma = -sink_peak*1e3
  print source_ma
  print sink_ma
end
.endc
.end
