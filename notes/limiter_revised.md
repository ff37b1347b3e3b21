# Revised limiter: held and fast paths

## 1. Design

The limiter now has two paths with thresholds from the same kind of sense device, a pfet_g5v0d10v5 with
its source on the antenna and its gate on VDD. On each side a 20/1 sense device is compared with IH (a 5/4
sink from NB5, 1.4 to 1.8 uA over corners), and only its excess over IH reaches the hold capacitor on G
through a diode-connected 4/1 NMOS. On each side a 200/1 sense device drives its own fast gate (FA or FB)
into 5 kohm of res_high_po, and that gate drives one 1000/0.5 fast shunt. The fast gates have no hold, so
they fall within about 30 ns. All four sense devices sit in one n-well NW, charged through their sources
and bled by one 0.42/20 device from NB5. All attack current comes from the coil.

## 2. Failures met on the way

Each attempt below was a scratch run on a reduced fixture (coil, limiter, rectifier and bias, 1 ns steps),
at the three corners and the two supply crossings. The scratch decks are not part of the project.

| attempt | change | result | cause |
|---|---|---|---|
| v1 | sense wells on their own sources (LA, LB) | field-on peak 3.13 to 3.24 V, but the weak field compressed by 7 to 10% at every corner, G at 0.26 V and FA at 0.29 V with a 2.0 V carrier | the drain-to-well junction of each sense device couples the carrier (85 V/us) into HA and FA; 8 uA into HA against 1 uA of IH pumps G |
| v2 | one held n-well NW, charged through the sources | weak field within 1%, but ENV wandered by 0.6 to 6 mV in 50 us windows | NW crept up through the source junctions for hundreds of microseconds and moved the sense threshold by body effect |
| v3 | NW bled by a 0.42/20 device from NB5 | wander 0.04 to 0.15 mV, field-on peak 2.85 to 2.97 V, weak field within 2.1% | met in the transient, but with a 200/0.5 held sense device the DC held threshold was 2.00 V at ff 1.62 V 85 C, under the 2.2 V budget |
| v4 | held sense 20/1, fast sense 200/1, fast pull-down 5 kohm | DC held threshold 2.31 to 2.84 V over corners and crossings, fast 0.12 to 0.14 V above it; field-on peak 3.17 to 3.33 V (3.54 V at ss 1.98 V -20 C) | |
| v5 (built) | hold capacitor 10 pF to 20 pF | frame50_limiting met again (below) | with 10 pF the channel's frame50_limiting bench gave FMI lows of 4.9 to 6.3 us |

A fast path tied to the held one too closely also failed on the way: with a 100/1 held sense device and a
20 kohm pull-down the fast path kept regulating the antenna in the steady strong field (FA peaks of 1.3 V)
while G crept up for tens of microseconds, because the held path's charge per cycle goes first into the
swing of HA. The 5 kohm pull-down and the larger held-to-fast ratio moved the fast threshold 0.12 V above the
held one, and the held loop then takes the load within 20 us of field on.

The frame50_limiting failure of v4 came from the droop of G through a pause. With 1.08 mA of drive the
held shunts carry about 0.5 mA with G near 0.68 V, in weak inversion, where 4 mV of droop (8 nA on about
14 pF over the pause) takes 10% off their current. That returns 50 uA to the antenna against a 36 uA drive
dip, so the dip faded within the pause and FMI rose early (`signoff sim signoff/nutask.toml
frame50_limiting`, schematic, 4.89 us at tt). Doubling the hold capacitor halves the droop, and a run with a
quarter of the bleed showed that a weaker bleed lets G wander by millivolts for hundreds of microseconds, so
the bleed was kept. The bench's depth of 0.033 had been set for 50 mV at the antenna with the first cut; it
now gives 15 mV, because the held loop is stiffer, and was set again by runs for 50 mV at the antenna at tt
(0.050 gives 48 to 51 mV in scratch runs of the channel at tt).

## 3. Transient figures of the built limiter

In a carrier the sense devices conduct only near each peak, so the held loop settles about 0.2 V above the DC
threshold. On the reduced fixture the steady clamp sat at 2.56 V at ff 1.62 V 85 C and 3.11 V at
ss 1.98 V -20 C. The rows of the limiter in signoff/nutask.toml carry the channel's figures.
