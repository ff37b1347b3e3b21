* ==============================================================================
* settled.spice  bench-only start from a settled filter
* ==============================================================================

* The including deck sets hold_end, the time at which the hold is let go.

* The filter output A is held to VB through 200 kohm while the field comes on,
* so that with the filter's 5 pF it follows the mean of ENV within about 1 us
* instead of the filter's 32 us. The hold is a bench element on the flattened
* nets and is ramped off over 1 us, long before the first window that a row
* reads; nothing of the channel is changed.
vhold   HOLD  0 pwl(0 1 {hold_end} 1 {hold_end + 1u} 0)
bhold   xdut.xcore.a xdut.vb i = v(xdut.xcore.a, xdut.vb) * v(HOLD) / 200k
