kindly_load supply rejection, ripple on the supply ahead of its 1 Ohm

.include ../spice/kindly_load.spice

* SUPPLY AND REFERENCE
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1
Vref refsrc 0 1.0
Rref refsrc ref 5k

* BUFFER AND LOAD
xdut vdd 0 ref vout vout kindly_load
Cload vout 0 {cload}

.control
set wr_vecnames
set wr_singlescale
save v(supply) v(vout) v(ref)
op

* OPERATING POINT
let vout_op = v(vout)
let offset_op = v(vout) - v(ref)
if abs(offset_op) > 5e-3
  echo psrr: no figure because the operating point is off with vout at $&vout_op V
else
  ac dec 40 10 1g
  let psrr_db = db(mag(v(supply))/mag(v(vout)))
  wrdata psrr.dat psrr_db

* REJECTION
* A failed measure keeps its preset, and no rejection reaches 1000 dB. A sweep that stopped
* short of 1 GHz is refused as well.
  let complete = real(frequency[length(frequency) - 1]) gt 0.99e9
  let psrr_10k_db = 1e3
  let psrr_100k_db = 1e3
  let psrr_1m_db = 1e3
  meas ac psrr_10k_db find psrr_db at=10k > /dev/null
  meas ac psrr_100k_db find psrr_db at=100k > /dev/null
  meas ac psrr_1m_db find psrr_db at=1meg > /dev/null
  if ~complete | psrr_10k_db > 500 | psrr_100k_db > 500 | psrr_1m_db > 500
    echo psrr: no figure because the sweep stopped early or a measure failed
  else
    print psrr_10k_db
    print psrr_100k_db
    print psrr_1m_db
  end
end
.endc
.end
