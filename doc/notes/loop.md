# Regulator loop bench (benches/loop.py): failures met

Design notes of the loop bench, for the lead's `doc/failures.md`. Each: what failed, its cause,
its fix. Runs by hand at tt (1.2 V, 27 C) unless said; scratch decks in the helper's run folder.

1. **Restart from a saved state stopped at the first step ("timestep too small", 1.2e7 A in the
   crystal's inductor).** Cause: the `.ic` list forced both ends of L_m (XI and the crystal's
   inner node m1) to values that differ by the interpolation error; in the operating point an
   inductor is a short, so the forcing drove an absurd current through it. Fix: no `.ic` on the
   crystal's inner node m1 (L_m's short sets it), nor on the far side of a zero-volt source; the
   state is taken at a peak of the motional current, where L_m carries no voltage anyway.

2. **The same deck gave two different operating points (sink current 0.86 and 0.89 uA, XI's DC
   1.3 mV apart) for two stop times.** Cause: not found; the transient's operating point of
   ngspice-45 with gmin stepping landed on MB's drain at 3.7 mV in one run and 1.9 mV in the other
   (MB in deep triode), with every other node equal. A plain `.op` gives the second at any
   reltol. Fix: none needed for the bench (the settling run forgets the start), but compare runs
   by their settled state, never by their first microseconds.

3. **"Steady state" after the lead's 200-cycle settling was not steady.** The envelope was within
   1 % after 200 cycles at 10 MHz, but the bias was still moving by 20 % over the next 500 us.
   Cause: XI's DC follows XO's only through ek_amp's rhigh (11 MOhm) with 40 to 100 us, and the
   loop itself settles with 1/w_c (30 us at 10 MHz) or, when the regulator is near its limiter,
   with the envelope's self-limiting pole (several hundred us). Fix: the bench settles with a DC
   servo on XI (bench source on XI's and XO's one-microsecond means, released before the state
   is taken) and prints the remaining drift; the measurement runs come in +/- pairs whose
   antisymmetric half cancels the remaining drift.

4. **A servo with an adaptive target (to keep XI's natural offset from XO) gave no speed-up.**
   Cause: a servo that only sees node voltages cannot find the natural equilibrium faster than
   the node's own R*C (the product of the two eigenvalues of servo plus node is 1/(R*C) times the
   target's rate); it only followed XI. Fix: plain servo to XI = XO (the natural offset is under
   a few mV at typical), released before the state is taken.

5. **Detector node's ramp in the open loop ran against the amplitude's at 50 MHz (30 ohm) over an
   8 us record, giving a negative DC loop gain.** Cause: the record was shorter than XI's slow DC
   mode; what looked like a ramp was XI's DC still moving. Fix: see the bench's record lengths
   and its check of the fitted tail.
