ermkick: cases of a second review of the plan
=============================================

A second reading of the plan and the specification raised four cases; none was simulated then.
Each was checked against the plan (the project's architecture, "Blocks" and "Injection budget")
and, where ermkick is built, against the circuit by the shortest run that shows it. All four held
for the plan as written. What ermkick does about each, and the run or test that shows it, follows;
the project's review table (``doc/review.md``) carries them as rows C1 to C4.

Case 1: the ring detuned by a supply or temperature change during sleep
-----------------------------------------------------------------------

Held for the plan. The ring is trimmed at one supply and temperature and injects at the wake,
perhaps at others. With the plan's drift bounds (0.01 %/mV, 200 ppm/C) a 30 mV supply step or a
15 C change alone moves the ring 0.3 %, three times the +-0.1 % that the injection count
tolerates, and the crystal then lands at about 0.4 of its steady amplitude. Every locked start-up
row trims and wakes at one condition, so none of them sees it.

In ermkick the ring's rail and starving current come from a voltage over resistors whose
temperature coefficients cancel, so that its frequency depends little on VDD and temperature; the
ring bench prints the frequency shift for 10 mV, 30 mV, 2 C and 15 C steps at every corner
(``shift_30mv_pct``, ``shift_15c_pct``) and the worse of them as ``wake_error_pct``. Today the
supply holds (under 0.01 %/mV at typical) but the temperature does not: -50 to -160 ppm/C at
typical and up to +624 ppm/C at ss, -20 C, so a 15 C change alone can move the ring by more than
0.1 %. The case stays open; the datasheet warns that the trim must be taken close to the wake's
conditions. A bench that calibrates at one condition and
wakes at another is not built yet; the case stays in ``signoff/pending`` until it is.

Case 2: a short SLEEP pulse during start-up leaves the macro asleep with SLEEP low
--------------------------------------------------------------------------------

Held for the plan, whose wake is SLEEP's falling edge and whose latched sleep request is served
in RUN whatever SLEEP does meanwhile. ek_ctrl acts on SLEEP's level instead: a powered-down macro
with SLEEP low wakes (a latch that only RSTN clears), and a request latched during WAKE, INJECT or
RESTORE is served on reaching RUN only if SLEEP is still high. The logic's bench sends short SLEEP
pulses in every state (WAKE, INJECT, RESTORE, RUN at 48 phases, and low glitches in ASLEEP) and
checks after each that the macro is never powered down with SLEEP low (``make rtl-test``).

Case 3: the NMOS follower for the injection swing needs a gate above VDD
------------------------------------------------------------------------

Held for the plan: at VDD = 1.14 V and a swing of 0.9 V, the follower's gate rail, the swing plus
a body-affected V_GS, lies above VDD, and the only alternative named, a rail reservoir, needs
about 300 pF. ermkick drops the follower: the driver swings XI and XO rail to rail, and the
regulator's set point is a fixed fraction of VDD (VSET = VDD/k, a ratio of matched resistors), so
the swing is k*VSET at every supply with nothing between the pull-ups and VDD. The start-up
benches print the driver's high level at the first and the last injection cycle at every corner
(``drv_high_first_v``, ``drv_high_last_v``): at typical 1.186 to 1.203 V at VDD = 1.2 V over the
four crystals, lambda 3.73 to 3.77.

Case 4: the phase margin checked only with the crystal of the lowest loop gain
-------------------------------------------------------------------------------

Held for the plan's regulator, a differential pair whose relative gain rises as its output
current falls, so that the low-ESR crystal, needing a quarter of the bias, sees more loop gain
and less phase margin. ermkick's regulator sets the bias through a transistor in weak inversion
(MB in ek_reg), whose relative gain, 1/(n V_T), does not depend on the current. The loop benches
linearise the loop at the steady state of both the lowest- and the highest-ESR crystal of their
range and report the smaller phase margin as ``pm_deg`` (``pm_low_esr_deg`` and
``pm_high_esr_deg`` beside it).
