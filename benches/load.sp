kindly_load DC load current stepped on and held, error and ripple at the end

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER AND LOAD
* A positive iload is sourced by the buffer, a negative one sunk. It steps on with 50 ns
* edges at 150 us, once the follower has settled from power-up at every load.
.param iload=1e-4
xdut vdd 0 ref vout vout kindly_load
Cload vout 0 {cload}
Iload vout 0 pwl(0 0 150u 0 150.05u {iload})

* STEP CONTROL
* Breakpoints every 1 ns over the last 5 us hold the time step where the ripple is read.
Vtick tick 0 pulse(0 1 170u 1n 1n 1n 4n 1250)
Rtick tick 0 1meg

.control
save v(vout) v(ref)
tran 50n 175u
let error = abs(v(vout) - v(ref))

* A measure that fails keeps its preset of -1, and a run cut short is refused first.
let complete = time[length(time) - 1] gt 174.99e-6
let held_error = -1
let held_ripple = -1
meas tran held_error max error from=170u to=175u > /dev/null
meas tran held_ripple pp v(vout) from=170u to=175u > /dev/null

if ~complete | held_error < 0 | held_ripple < 0
  echo load: no figure because the run stopped early or a measure failed
else
  let error_mv = held_error*1e3
  let ripple_mv = held_ripple*1e3
  print error_mv
  print ripple_mv
end
.endc
.end
