* testmux  FMI edges on entering and leaving test mode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param ipeak = 0.40m

.include benches/fixture.spice

* No carrier: the filter's charge from VB alone makes the false pause.
bfield  DRIVE 0 v = 0

* TIN parked high, test mode entered at 50 us and left at 350 us; TIN moved low
* at 650 us, test mode entered at 700 us and left at 1000 us. Edges 20 ns.
vtin    TSRC  0 pwl(0 1.4 650u 1.4 650.02u 0.4)
vtest   TEN   0 pwl(0 0 50u 0 {50u + 20n} {vdd} 350u {vdd} {350u + 20n} 0
+ 700u 0 {700u + 20n} {vdd} 1000u {vdd} {1000u + 20n} 0)

.save v(FMI) v(VDD)

.control
set num_threads=1
tran 10n 1300u 0 100n
linearize v(fmi) v(vdd)
let high = v(fmi) gt (v(vdd) / 2)
let n = length(high)
let edges = abs(high[1,n-1] - high[0,n-2])
let t = time[1,n-1]
let entry_edges_tin_high = mean(edges * (t ge 50u) * (t lt 350u)) * (n - 1)
let exit_edges_tin_high = mean(edges * (t ge 350u) * (t lt 650u)) * (n - 1)
let entry_edges_tin_low = mean(edges * (t ge 700u) * (t lt 1000u)) * (n - 1)
let exit_edges_tin_low = mean(edges * (t ge 1000u)) * (n - 1)
print entry_edges_tin_high exit_edges_tin_high entry_edges_tin_low exit_edges_tin_low
.endc
.end
