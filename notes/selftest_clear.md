# Counter: a low under way at the clear

The first counter timed any low of FMI, including one already under way when the clear was released. That
low was recorded as a width (and could become the shortest) without being counted as a pause, so the
widths and the count could disagree. The tester's sequence clears only once FMI has settled high, so the
logic bench never met the case; it was found by reading the RTL against that bench.

The width register now starts at zero after reset and clear, is set to 1 only when a pause is seen to
start, and a low is timed and recorded only while it is non-zero. The logic bench (`benches/logic/run`)
gives the same figures as before: 4 pauses, widths 123 to 132 carrier cycles, failures = 0, and F4 still
reads failures = 2.
