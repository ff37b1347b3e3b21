# Release path for deep pauses

## 1. Design

RELEASE takes both edges of a deep pause from a fast envelope ENVF, so that neither depends on the
filter's baseline. Two 5 V diodes from LA and LB charge about 0.5 pF, which a 0.3 uA sink from NB5 drains
at 0.6 V/us with no carrier. ENVF is coupled onto D through C2 against C3, so D moves by half of ENVF,
and R1 (3 Mohm) pulls D back to its rest level VMD with a 3 us time constant. D against VMD is therefore
the step of ENVF against a lagging copy of itself. ENVF sits near 2 V at the strong field, so it never
reaches a 1.8 V gate directly.

DEEP is set while D is below VL = VMD - V_DEEP, and RET while D is above VH = VMD + V_RET. Each
detector is a weak-inversion lvt PMOS pair with a second stage and an inverter, and the inverter kicks D
through 50 fF in the direction of the change, which gives about 43 mV of hysteresis. The latch holds FMI
low while the comparator's output CMP is low or DEEP is set. RET seen while FMI is low holds FMI high
until CMP returns high, and RET is ignored while FMI is high. No state outlives a pause.

## 2. Thresholds

The choice comes from the release bench (benches/release.sp): RELEASE alone on ideal coil voltages,
with the comparator's output replaced by a source that returns 2.5 us after each deep pause. The weak level
is 2.0 V peak and the strong level 3.3 V. The bench reads D against VL and VH at rest and at its closest
approach in the dips of 25, 50 and 100 mV. The table below gives the figures of
`signoff sim signoff/nutask.toml release --corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C`, on the schematic.

| figure | tt_1v80_27C | ss_1v62_m20C | ff_1v98_85C |
|---|---|---|---|
| V_DEEP, D above VL at rest (mV) | 96.5 | 107.9 | 84.8 |
| V_RET, VH above D at rest (mV) | 65.2 | 71.2 | 58.3 |
| carrier ripple on D, peak to peak (mV) | 7.8 | 7.6 | 7.7 |
| least D above VL in the dips up to 100 mV (mV) | 69.6 | 79.5 | 59.7 |
| least VH above D in the dips up to 100 mV (mV) | 40.1 | 46.3 | 33.8 |
| DEEP or RET events on steady drive and in those dips | 0 | 0 | 0 |
| DEEP after the falling half-depth point, six deep pauses (us) | 0.22 to 0.51 | 0.34 to 0.56 | 0.15 to 0.44 |
| RET after the rising half-depth point, six deep pauses (us) | 0.24 to 0.72 | 0.31 to 0.86 | 0.21 to 0.58 |
| current from VDD with the field steady (uA) | 0.80 | 0.81 | 0.93 |

ENVF falls by about 0.85 times the antenna's dip, so a 100 mV dip moves D by about 42 mV and a 300 mV
dip by about 128 mV. V_DEEP lies between the two, and V_RET is lower, because at the end of a 100% pause
ENVF has drained to zero and can rise only once the ringing antenna passes a diode threshold. The
thresholds are the drop of 0.13 uA across res_high_po, which keeps its temperature coefficient in the
simulator. They spread with the resistor corner (ss high, ff low). The 400 mV dip at the strong level sets
DEEP 1.4 us after its half-depth point, after the comparator has fallen, so the path does not shape it.

## 3. Coil tuning

The new diodes, ENVF's hold and the coupling capacitors hang on LA and LB, so the coil's tuning at tt was
checked with scratch runs of the weak field alone (40 us, the antenna peak read from 35 to 40 us), with the
channel as landed and with RELEASE, at several values of ctune. The table gives the peaks in volts.

| ctune (pF) | 67.00 | 67.20 | 67.35 | 67.50 |
|---|---|---|---|---|
| without RELEASE | 1.9980 | 1.9939 | 1.9814 | 1.9620 |
| with RELEASE | 1.9934 | 1.9895 | 1.9770 | 1.9576 |

RELEASE lowers the level by 0.22 to 0.23% at every setting, so it loads the coil slightly and does not
detune it, and ctune stays at 67.5 pF. The benches whose depth was set by runs (frame25, frame50,
frame400, frame50_limiting) keep their depths. Note that the fixture peaks near 67.0 to 67.1 pF with or
without RELEASE, about 1.8% above its level at 67.5 pF; that setting was not changed.

## 4. Failures met

### 4.1 Thresholds on the resistor string that biased D

The first cut biased D through R1 from the middle of the threshold string. During a deep pause the current
through R1 moved the whole string with D (VL from 0.40 V down to 0.26 V and up to 0.50 V in a 46% pause at
tt), so RET came 1.2 us after the rising half-depth point. D now rests on VMD, a diode carrying 0.27 uA
with 0.8 pF across it, and the threshold string hangs about VMD with its current taken back out below VL.

### 4.2 DEEP output on the D side of the pair

With the output at the drain of the device whose gate is D, the pair's common source followed D down once D
was below VL, and the output could no longer rise far enough to turn on the second stage. DEEP was never
set at ff_1v98_85C. The output now sits on the VL side, which is pulled to VSS once D is below VL.

### 4.3 RET pair out of range at ss 1.62 V

A regular-threshold PMOS pair with VH at 0.80 V had no tail headroom at ss_1v62_m20C, and RET was never set
there. The pairs are lvt, and the rest level is a weak-inversion diode at 0.54 to 0.64 V.

### 4.4 RET hovering at its threshold

At ss, after a 46% pause, D hovered at VH for about 200 ns while ENVF came back slowly with its ripple, and
the RET stage's output dipped halfway several times. The 50 fF kick on D gives each detector hysteresis
above the ripple, and the latch reads RET only after the inverter that drives the kick, so it never sees a
half swing.

### 4.5 Releases counted with the comparator

The bench's first count of FMI releases ahead of the comparator counted every pause at ss and ff, because FMI
rises within a few ns of CMP when CMP releases it, and the two crossings fell into one 2 ns sample. A
release is now counted only when CMP is still low 50 ns after FMI has risen.
