# Crossing corners

The three locked corners pair the slow process with low supply and cold, and the fast process with high
supply and heat. The channel was also run once at the four crossings that the specification's ranges allow,
with each block's shortest bench. Every figure below comes from the schematic (xschem netlists with junction
areas and estimated wire loads, no layout) with the first-cut limiter, and from `make crossings`, which runs
for each bench

    signoff sim crossings/crossings.toml BENCH --corner ss_1v98_m20C,ff_1v62_85C,ss_1v62_m20C_rc_low,ff_1v98_85C_rc_high --samples 0 -j 2 --out build/crossings/BENCH

and leaves its log in build/crossings/BENCH.log. The target fails when any row is missed. One run took
10 min 14 s of wall time and 20 min of CPU time on the shared 8-core machine, and a second run gave the
same figures.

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
| limiter       | clamp       | the limiter's own row, 70 us twice                                                        |
| rectifier     | frame50     | the shortest bench whose figures depend on ENV, weak field at every corner                |
| bias          | power       | its VDD current and VBI in normal mode make up most of the rail figure                    |
| hpf           | frame50     | the filter corner and clamps act only with a carrier; the trip and delay servo hides them |
| follower_pair | trip, delay | the followers set most of the trip spread and sit in the delay path                       |
| comparator    | trip, delay | trip point, hysteresis and delay                                                          |
| testmux       | testmux     | entry and exit of test mode                                                               |

frame25 and frame20 were not run, because their rows hold at the typical corner alone. frame400 and
frame50_limiting were not run either, since frame50 is the shorter bench for the rectifier and the filter.

## 4. Results

The figures are given in the tables below, each with the row that holds it.

| trip    | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit       | status |
|---------|--------------|-------------|---------------------|---------------------|------------------|--------|
| fall_mv | 11.165       | 9.058       | 8.561               | 11.860              | trip, 5 to 30 mV | met    |
| rise_mv | 6.463        | 5.913       | 6.187               | 7.069               | none             |        |
| hyst_mv | 4.702        | 3.144       | 2.375               | 4.790               | none             |        |

| delay    | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit                  | status |
|----------|--------------|-------------|---------------------|---------------------|-----------------------------|--------|
| fall_us  | 0.170        | 0.225       | 0.137               | 0.261               | delay_fall, at most 1 us    | met    |
| rise_us  | 0.153        | 0.152       | 0.154               | 0.159               | delay_rise, at most 1 us    | met    |
| fall3_us | 0.315        | 0.417       | 0.270               | 0.467               | delay_fall3, at most 0.5 us | met    |

| testmux              | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit               | status |
|----------------------|--------------|-------------|---------------------|---------------------|--------------------------|--------|
| entry_edges_tin_low  | 0            | 0           | 0                   | 0                   | testmux_entry, at most 0 | met    |
| exit_edges_tin_high  | 0            | 0           | 0                   | 0                   | testmux_exit, at most 0  | met    |
| entry_edges_tin_high | 2            | 2           | 2                   | 2                   | none                     |        |
| exit_edges_tin_low   | 2            | 2           | 2                   | 2                   | none                     |        |

| clamp and power  | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit           | status |
|------------------|--------------|-------------|---------------------|---------------------|----------------------|--------|
| clamp peak_v (V) | 7.796        | 6.402       | 7.559               | 6.844               | clamp, at most 3.6 V | missed |
| power rail_uw    | 12.28        | 9.62        | 9.92                | 11.93               | power, at most 30 uW | met    |

The power bench runs at 27 C at every corner, as its row asks, so only the process, the supply and the
passives of each crossing apply to it.

| frame50     | ss_1v98_m20C | ff_1v62_85C | ss_1v62_m20C_rc_low | ff_1v98_85C_rc_high | row, limit                        | status                        |
|-------------|--------------|-------------|---------------------|---------------------|-----------------------------------|-------------------------------|
| pauses_seen | 4            | 4           | 4                   | 4                   | frame50_pauses, at least 4        | met                           |
| fmi_lows    | 4            | 4           | 4                   | 4                   | frame50_lows, at most 4           | met                           |
| low_min_us  | 9.404        | 8.873       | 9.235               | 8.948               | frame50_low_min, at least 7.94 us | met                           |
| low_max_us  | 10.164       | 9.840       | 10.011              | 10.024              | frame50_low_max, at most 10.94 us | met                           |
| mod_mv      | 49.13        | 44.31       | 49.28               | 44.73               | frame50_mod, at most 50 mV        | met                           |
| idle_edges  | 0            | 0           | 0                   | 0                   | frame50_idle, at most 0           | met                           |
| settle_mv   | 0.210        | 0.787       | 0.012               | 2.347               | frame50_settled, at most 1 mV     | missed at ff_1v98_85C_rc_high |

## 5. Misses

### 5.1 Clamp

The clamp row is missed at every crossing, by 2.8 to 4.2 V, as at the locked corners (6.40 to 7.78 V). The
cause is the first-cut limiter's slow attack at field on (Limiter attack at field on, section 2). These
figures are the first cut's and must be taken again with the revised limiter. The worst, 7.80 V at
ss_1v98_m20C, is within 0.02 V of the figure at ss_1v62_m20C, because the limiter is powered from the field
and not from VDD.

### 5.2 Filter lead at ff_1v98_85C_rc_high

frame50_settled reads 2.35 mV at ff_1v98_85C_rc_high against its 1 mV limit. The lead is negative (-3.33 mV at
250 us, -2.35 mV at 350 us), so it is not the tail of the field-on step. ENV itself falls through the settling
time, from 1.118 V at 50 us to 1.065 V at 350 us (5 us means, read from the frame.txt of that frame50 run),
and the filter passes the slope to A.

A scratch deck shows the cause. It is the power bench cut to 360 us with the limiter's gate G saved, run by
signoff sim from a scratch configuration that includes crossings/crossings.toml, at ff_1v98_85C_rc_high,
ff_1v98_85C and tt_1v80_27C. Under the 2.0 V weak field, G charges from 0.24 V at 50 us to 0.33 V at 350 us at
both ff corners, and the antenna falls from 2.01 V at 20 us to 1.92 V at 350 us. At tt_1v80_27C, G stays near
0.1 V and the antenna holds 2.02 V. The first-cut diode stack passes 1 uA at 1.93 V at ff 85 C (Limiter attack
at field on, section 3), so it lifts G under the weak field and the held shunts slowly compress it. The same
slope gives only 0.91 mV at ff_1v98_85C in the CI run of the channel, because low res and cap make the filter
faster there, and 0.79 mV at ff_1v62_85C.

No mend was made. The cause lies in the limiter, which must keep G near VSS under the weak field at ff 85 C,
and the filter's RC is set by the burst. The case stays open until the revised limiter is run at this
crossing.

## 6. Margins without a row

The hysteresis is the drop across a resistor that FMI switches, and it is smallest where res is low: 3.14 mV
at ff_1v62_85C and 2.37 mV at ss_1v62_m20C_rc_low, against 3.35 to 4.04 mV at the locked corners. The falling
trip at those two crossings is still 9.06 and 8.56 mV. The locked-corner figures come from

    signoff sim signoff/nutask.toml trip --corner tt_1v80_27C,ss_1v62_m20C,ff_1v98_85C --samples 0

fall3_us at ff_1v98_85C_rc_high is 0.467 us, within 7% of its 0.5 us limit. The two edges in
entry_edges_tin_high and exit_edges_tin_low are the false pause of a wrong-order test-mode step, which the
tester procedure avoids.