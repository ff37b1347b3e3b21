NUTASK release detector thresholds about D's rest
* ==============================================================================
* release_threshold.sp  DEEP and RET thresholds with D forced about VMD
* ==============================================================================

* CPU time about 2 s of one core a run, over the 90 runs of the mismatch rows

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd     VDD   0 {vdd}
iref    0 IREF 1u
riref   IREF  0 100meg
ciref   IREF  0 0.2p
xbias   VDD 0 IREF NB5 NBIAS PBIAS VBI bias

* ------------------------------------------------------------------------------
* Release block with no field and the comparator high
* ------------------------------------------------------------------------------

vcmp    CMP   0 {vdd}
xdut    0 0 CMP FMI NB5 PBIAS VDD 0 release

* D is held at a swept offset from VMD. The source closes its own loop through
* R1, so no current is forced into VMD, and the kick capacitors, which give
* the detectors their hysteresis, cannot move D.
vforce  FORCE 0 0
eforce  xdut.d xdut.vmd FORCE 0 1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.save v(FORCE) v(VDD) v(xdut.deepb) v(xdut.retx)

.control
set num_threads=1
* 1 mV steps; each crossing is interpolated between two points. Against steps
* of 0.1 mV the thresholds at tt moved by at most 0.35 mV, at a ninth of the time.
dc vforce 0.15 -0.18 -1m

let half = v(vdd)[0] / 2
let deep_low = v(xdut.deepb) lt half
let ret_low = v(xdut.retx) lt half
let n = length(deep_low)
let deep_edges = mean(abs(deep_low[1,n-1] - deep_low[0,n-2])) * (n - 1)
let ret_edges = mean(abs(ret_low[1,n-1] - ret_low[0,n-2])) * (n - 1)

* Each detector must change once, from its state at the top of the sweep to the
* other, or the crossing read below would be a stale value.
if deep_low[0] eq 0 and deep_low[n-1] eq 1 and deep_edges eq 1
  meas dc deep_at when v(xdut.deepb)=$&half fall=1 > /dev/null
  let deep_mv = -1000 * deep_at
  print deep_mv
else
  echo "error: DEEP did not set once over the sweep"
end

if ret_low[0] eq 1 and ret_low[n-1] eq 0 and ret_edges eq 1
  meas dc ret_at when v(xdut.retx)=$&half rise=1 > /dev/null
  let ret_mv = 1000 * ret_at
  print ret_mv
else
  echo "error: RET did not clear once over the sweep"
end
.endc
.end
