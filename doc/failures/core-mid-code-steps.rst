Slew-limited steps into mid codes
=================================

The first bank sizing used a pfet alone on taps 11 to 14 and an nfet alone on taps 2 to 5. A step from code 0 to code 11 was then still 2.5 mV short 2.55 ns after switch-on at tt, because the lone device starts the step with almost no gate drive while the output sits at the far rail.

A small device of the other type was added on every such tap. Its source is the moving output, so it carries the start of the step, and with the main devices about 1.5 times wider the same step settles to 0.14 mV at 3.0 ns in a core-only run at tt.
