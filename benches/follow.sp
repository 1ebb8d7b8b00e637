kindly_load follower error and inner ripple over reference plateaus

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 pwl(0 1.0 150u 1.0 150.1u 0.8 300u 0.8 300.1u 1.2 450u 1.2 450.1u 1.0)
Rref refsrc ref 5k

* BUFFER AND LOAD
xdut vdd 0 ref vout vout kindly_load
Cload vout 0 {cload}

* STEP CONTROL
* Each source puts a breakpoint every 1 ns over the last 2 us of a plateau. That holds the
* time step near 1 ns where the ripple is read, and nowhere else.
Vtick1 tick1 0 pulse(0 1 148u 1n 1n 1n 4n 500)
Vtick2 tick2 0 pulse(0 1 298u 1n 1n 1n 4n 500)
Vtick3 tick3 0 pulse(0 1 448u 1n 1n 1n 4n 500)
Vtick4 tick4 0 pulse(0 1 598u 1n 1n 1n 4n 500)
Rtick1 tick1 0 1meg
Rtick2 tick2 0 1meg
Rtick3 tick3 0 1meg
Rtick4 tick4 0 1meg

.control
save v(vout) v(ref) v(xdut.xbuf.vo1) v(xdut.xbuf.vo2)
tran 50n 600u
let error = abs(v(vout) - v(ref))
let vo1 = v(xdut.xbuf.vo1)
let vo2 = v(xdut.xbuf.vo2)

* PLATEAU WINDOWS
* Measures go to /dev/null so that only figures reach the log. A measure that fails leaves
* its preset of -1, and one past the end of the data reads 0, so a run cut short is refused
* before any window is read.
let worst_error = 0
let worst_ripple = 0
let failed = 0
if time[length(time) - 1] < 599.9e-6
  let failed = 1
end
foreach plateau_end 150e-6 300e-6 450e-6 600e-6
  let error_start = $plateau_end - 20e-6
  let ripple_start = $plateau_end - 2e-6
  let plateau_error = -1
  let ripple_vo1 = -1
  let ripple_vo2 = -1
  meas tran plateau_error max error from=error_start to=$plateau_end > /dev/null
  meas tran ripple_vo1 pp vo1 from=ripple_start to=$plateau_end > /dev/null
  meas tran ripple_vo2 pp vo2 from=ripple_start to=$plateau_end > /dev/null
  if plateau_error < 0 | ripple_vo1 < 0 | ripple_vo2 < 0
    let failed = 1
  end
  if plateau_error > worst_error
    let worst_error = plateau_error
  end
  if ripple_vo1 > worst_ripple
    let worst_ripple = ripple_vo1
  end
  if ripple_vo2 > worst_ripple
    let worst_ripple = ripple_vo2
  end
end

* FIGURES
if failed
  echo follow: no figure because the run stopped early or a plateau measure failed
else
  let error_mv = worst_error*1e3
  let ripple_mv = worst_ripple*1e3
  print error_mv
  print ripple_mv
end
.endc
.end
