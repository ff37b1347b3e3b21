* ==============================================================================
* frame_held.spice  frame timeline from a filter held through start-up
* ==============================================================================

* The hold is let go at 30 us and the idle window opens at 50 us.
.param start    = 50u
.param hold_end = 30u

.include benches/settled.spice
.include benches/frame.spice
