# Crossing corners

The three locked corners pair the slow process with low supply and cold, and the fast process with high
supply and heat. The channel was also run once at the four crossings that the specification's ranges allow,
with each block's shortest bench. Every figure below comes from the channel with the drawn core extracted
(filter, followers and comparator from their layouts, the other blocks from their schematics), with the
revised limiter, from `make crossings CROSSING_JOBS=6`, which runs for each bench

    signoff sim crossings/crossings.toml BENCH --corner ss_1v98_m20C,ff_1v62_85C,ss_1v62_m20C_rc_low,ff_1v98_85C_rc_high --samples 0 -j 6 --out build/crossings/BENCH

and leaves its log in build/crossings/BENCH.log. The target fails when any row is missed. crossings.toml
sets reltol 1e-4 for every bench (section 5.2). The run with `CROSSING_JOBS=5` took 22 min of wall time
on a machine shared with the model sweep; the earlier run at the default tolerance took 10 min. An earlier run with the first-cut limiter and
the core on its schematics is summarised in section 5.4.

## 1. Corners

The crossing corners are given in the table below.

| corner              | process | VDD    | temperature | res and cap | crossing                        |
|---------------------|---------|--------|-------------|-------------|---------------------------------|
| ss_1v98_m20C        | ss      | 1.98 V | -20 C       | high        | slow and cold at high supply    |
| ff_1v62_85C         | ff      | 1.62 V | 85 C        | low         | fast and hot at low supply      |
| ss_1v62_m20C_rc_low | ss      | 1.62 V | -20 C       | low         | slow transistors, fast passives |
| ff_1v98_85C_rc_high | ff      | 1.98 V | 85 C        | high        | fast transistors, slow passives |

## 2. Configuration

crossings/crossings.toml includes signoff/nutask.toml and adds the four corners, so it has the channel's
cells and benches and every row of the locked limits and of the project. Because included files add up and
none can override another, the rows cannot be loosened there, and no row had to be copied. The file sits
outside signoff/, so CI does not run it.

The included corners come along too, and `signoff run crossings/crossings.toml` would run seven corners.
The make target therefore names the crossings with `--corner`, which holds each row at those corners in
place of its own list. `--samples 0` leaves out trip_mismatch, so no mismatch sample was run at a crossing.

## 3. Benches

Each block was given the shortest bench that exercises it, as listed below.

| block         | bench       | reason                                                                                    |
|---------------|-------------|-------------------------------------------------------------------------------------------|
| limiter       | limiter_dc, clamp | the DC thresholds, and the limiter's own row, 70 us twice                           |
| rectifier     | frame50     | the shortest bench whose figures depend on ENV, weak field at every corner                |
| bias          | power       | its VDD current and VBI in normal mode make up most of the rail figure                    |
| hpf           | frame50     | the filter corner and clamps act only with a carrier; the trip and delay servo hides them |
| follower_pair | trip, delay | the followers set most of the trip spread and sit in the delay path                       |
| comparator    | trip, delay | trip point, hysteresis and delay                                                          |
| testmux       | testmux     | entry and exit of test mode                                                               |

frame25 and frame20 were not run, because their rows hold at the typical corner alone. frame400 and
frame50_limiting were not run either, since frame50 is the shorter bench for the rectifier and the filter.

## 4. Results

The figures are given in the tables below, each with the row that holds it. Rows written with `at`
(clamp_high_supply, limiter_held_threshold_low_supply) were also run at the crossings and are left out here.

| trip    | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit       | status |
|---------|--------------|-------------|---------------------|---------------------|------------------|--------|
| fall_mv | 11.189       | 9.087       | 8.587               | 11.886              | trip, 5 to 30 mV | met    |
| rise_mv | 6.365        | 5.809       | 6.082               | 6.964               | none             |        |
| hyst_mv | 4.824        | 3.279       | 2.505               | 4.922               | none             |        |

| delay    | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit                  | status |
|----------|--------------|-------------|---------------------|---------------------|-----------------------------|--------|
| fall_us  | 0.142        | 0.192       | 0.139               | 0.213               | delay_fall, at most 1 us    | met    |
| rise_us  | 0.190        | 0.181       | 0.193               | 0.190               | delay_rise, at most 1 us    | met    |
| fall3_us | 0.267        | 0.379       | 0.266               | 0.407               | delay_fall3, at most 0.5 us | met    |

| testmux              | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit               | status |
|----------------------|--------------|-------------|---------------------|---------------------|--------------------------|--------|
| entry_edges_tin_low  | 0            | 0           | 0                   | 0                   | testmux_entry, at most 0 | met    |
| exit_edges_tin_high  | 0            | 0           | 0                   | 0                   | testmux_exit, at most 0  | met    |
| entry_edges_tin_high | 2            | 2           | 2                   | 2                   | none                     |        |
| exit_edges_tin_low   | 2            | 2           | 2                   | 2                   | none                     |        |

| limiter_dc (V) | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit                              | status |
|----------------|--------------|-------------|---------------------|---------------------|-----------------------------------------|--------|
| held_v         | 2.841        | 2.312       | 2.482               | 2.671               | limiter_held_threshold, 2.2 to 2.9 V    | met    |
| fast_margin_v  | 0.120        | 0.137       | 0.121               | 0.122               | limiter_fast_above_held, at least 0 V   | met    |
| fast_20ma_v    | 3.041        | 2.557       | 2.715               | 2.881               | limiter_fast_20ma, at most 3.4 V        | met    |

| clamp and power  | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit           | status |
|------------------|--------------|-------------|---------------------|---------------------|----------------------|--------|
| clamp peak_v (V) | 3.553        | 3.015       | 3.200               | 3.373               | clamp, at most 3.6 V | met    |
| power rail_uw    | 12.39        | 9.72        | 10.00               | 12.06               | power, at most 30 uW | met    |

The power bench runs at 27 C at every corner, as its row asks, so only the process, the supply and the
passives of each crossing apply to it.

| frame50     | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit                        | status                 |
|-------------|--------------|-------------|---------------------|---------------------|-----------------------------------|------------------------|
| pauses_seen | 4            | 4           | 4                   | 4                   | frame50_pauses, at least 4        | met                    |
| fmi_lows    | 4            | 4           | 4                   | 4                   | frame50_lows, at most 4           | met                    |
| low_min_us  | 9.388        | 9.068       | 9.274               | 9.290               | frame50_low_min, at least 7.94 us | met                    |
| low_max_us  | 10.186       | 9.966       | 10.048              | 10.146              | frame50_low_max, at most 10.94 us | met                    |
| mod_mv      | 47.67        | 46.67       | 48.73               | 47.07               | frame50_mod, at most 50 mV        | met                    |
| idle_edges  | 0            | 0           | 0                   | 0                   | frame50_idle, at most 0           | met                    |
| carrier_v   | 1.983        | 1.971       | 1.985               | 1.964               | frame50_carrier_*, 1.878 to 1.984 V | missed by frame50_carrier_ss at ss_1v62_m20C_rc_low |
| settle_mv   | 0.137        | 0.110       | 0.095               | 0.113               | frame50_settled, at most 1 mV     | met                    |

## 5. Misses and what became of them

### 5.1 Clamp at ss 1.98 V -20 C

The clamp row is met at every crossing. The worst figure, 3.553 V at ss_1v98_m20C, leaves 47 mV, because
the sense threshold of the limiter rises with VDD. The case is kept as the own row clamp_high_supply (the
ss corner run at 1.98 V). The held threshold at ff 1.62 V 85 C, 2.31 V against at least 2.2 V, is kept as
the own row limiter_held_threshold_low_supply.

### 5.2 Filter lead at ss_1v98_m20C

At the default tolerance, frame50_settled read 1.074 mV at ss_1v98_m20C against its own 1 mV limit. The
lead followed the filter's time constant to 250 us (32.5 mV at 150 us, 3.27 mV at 250 us) and then
lingered, because ENV moved by about 2 mV between 250 and 400 us (5 us means of 887.3, 889.1, 888.7 and
887.6 mV at 250, 300, 350 and 400 us) with the limiter drawing no current. The limiter step bench had shown
the same millivolt wander of ENV at the default tolerance, which fell to 0.1 mV with reltol 1e-4. frame50 at
ss_1v98_m20C was therefore run again with reltol 1e-4 (a scratch configuration that includes crossings.toml
and sets the option), and the lead at 350 us read 0.137 mV. The wander was numerical. crossings.toml now
sets reltol 1e-4 for every bench, and the whole crossing run above was made that way.

### 5.3 Carrier level at ss_1v62_m20C_rc_low

With reltol 1e-4 the weak-field carrier comes out higher than at the default tolerance (1.983 V against
1.965 V at ss_1v98_m20C), and at ss_1v62_m20C_rc_low it reads 1.9853 V, 1.3 mV above the upper bound of
frame50_carrier_ss (1.984 V, 3% above 1.9265 V, the level with the limiter removed at ss_1v62_m20C at the
default tolerance). The row exists to show that the limiter does not compress the weak field, which would
lower the level. frame50 with the limiter's instance removed, in a scratch copy and with reltol 1e-4, gives
1.9065 V at ss_1v62_m20C_rc_low and 1.9061 V at ss_1v62_m20C, so the level with the limiter is 4% higher,
not lower. The coil is tuned with the channel's capacitance counted, and removing the limiter removes its
share of the tank's capacitance, which detunes the coil. The references of the three carrier rows were
taken that way too, so the rows bound the level in both directions against a detuned tank. The miss was
listed in signoff/pending, with the row and its bounds kept.

The references were then taken again with the limiter in place and its gates G, FA and FB tied to VSS, so
that its capacitance stays in the tank, and with RELEASE in the channel (scratch configurations that
replace the limiter's netlist). frame50 then gives 1.9629 V at tt, 1.9686 V at ss and 1.9530 V at ff at the
default tolerance, and 1.9898 V at ss_1v62_m20C_rc_low with reltol 1e-4. The three carrier rows now lie 3%
either side of the first three. frame50 with the working limiter at ss_1v62_m20C_rc_low and reltol 1e-4
(`signoff sim crossings/crossings.toml frame50 --corner ss_1v62_m20C_rc_low`) gives 1.9796 V, 0.5% below
its own reference and inside the new bounds of frame50_carrier_ss (1.910 to 2.027 V), with 47.6 mV of
modulation and FMI lows of 9.28 to 10.03 us. The limiter therefore compresses the weak field by half a
percent there, and the pending row was removed.

### 5.4 First run, with the first-cut limiter

The first run of `make crossings` used the first-cut limiter and the core on its schematics. It missed the
clamp row at every crossing (6.40 to 7.80 V), as at the locked corners, and frame50_settled at
ff_1v98_85C_rc_high (2.35 mV). The lead came from the first-cut limiter's held gate, which charged from 0.24 to
0.33 V under the weak field at ff 85 C and pulled the antenna down from 2.01 to 1.92 V over 350 us (a scratch
deck of the power bench, cut to 360 us with G saved). The revised limiter keeps G at carrier ripple under the
weak field, and the lead there is now 0.17 mV.

### 5.5 Release block at the crossings

RELEASE came after the run above, and its shortest bench, release, was run alone at the four crossings
(`signoff sim crossings/crossings.toml release --corner ss_1v98_m20C,ff_1v62_85C,ss_1v62_m20C_rc_low,ff_1v98_85C_rc_high --samples 0 -j 4`,
RELEASE on its schematic). Every release row is met at every crossing, and the figures are given in the
table below. The thresholds follow the resistor corner, and the smallest margin of RET over the dips of up
to 100 mV, 27.8 mV, is at ss_1v62_m20C_rc_low. The other benches were not run again with RELEASE in place,
except frame50 at ss_1v62_m20C_rc_low (section 5.3).

| figure | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high |
|---|---|---|---|---|
| V_DEEP on D (mV) | 109.6 | 83.8 | 80.9 | 113.0 |
| V_RET on D (mV) | 72.3 | 57.7 | 53.3 | 77.9 |
| least VH above D in the dips up to 100 mV (mV) | 47.3 | 33.2 | 27.8 | 53.7 |
| DEEP after the falling half-depth point (us) | 0.30 to 0.57 | 0.19 to 0.43 | 0.17 to 0.43 | 0.33 to 0.60 |
| RET after the rising half-depth point (us) | 0.28 to 0.84 | 0.23 to 0.59 | 0.19 to 0.74 | 0.33 to 0.69 |
| FMI releases by RET (of 6) | 6 | 6 | 6 | 6 |
| current from VDD at rest (uA) | 0.82 | 0.85 | 0.81 | 0.93 |

## 6. Margins without a row

The hysteresis is the drop across a resistor that FMI switches, and it is smallest where res is low: 3.28 mV
at ff_1v62_85C and 2.50 mV at ss_1v62_m20C_rc_low, against about 3.5 to 4.2 mV at the locked corners. The
falling trip at those two crossings is still 9.09 and 8.59 mV. fall3_us at ff_1v98_85C_rc_high is 0.407 us,
within 19% of its 0.5 us limit. The two edges in entry_edges_tin_high and exit_edges_tin_low are the false
pause of a wrong-order test-mode step, which the tester procedure avoids.
