* ermkick crystal ring-down: simulated loaded Q of the four bench crystals against their model
*
* Checks the project's integration settings for a crystal; every bench that holds one uses them:
*   .option method=trap reltol=1e-3 chgtol=1e-13 (those of the start-up benches), and a maximum time step of T/100 of the crystal's period.
* Each crystal of benches/xtal.sp alone, loaded as in the oscillator: two equal capacitors from
* its pins to VSS, which with the crystal model's 1 pF pads give C_L between the pins,
* C_L = (C_ext + C_pad)/2, so C_ext = 2*C_L - C_pad = 9 pF (5 pF, 10 MHz) or 7 pF (4 pF, 50 MHz).
* It starts with a motional current (the model's im0) and rings down.
*
* Loaded circuit: the motional branch in series with C_e = C_0 + C_L is a series RLC; its energy
*   decays as exp(-2*alpha*t), alpha = R_m/(2*L_m), at omega_L = omega_s*sqrt(1 + C_m/C_e), so the
*   analytic loaded Q is q_model = omega_L*L_m/R_m = Q*sqrt(1 + C_m/C_e), C_m = 1/(omega_s*Q*R_m).
* Simulated: the stored energy of the loaded crystal,
*   E = L_m*i_m^2/2 + C_m*v_Cm^2/2 + C_0*v_AB^2/2 + (C_pad + C_ext)*(v_A^2 + v_B^2)/2,
*   (element values read from the circuit, i_m = v(m2, B)/R_m), taken at two rising zero
*   crossings of v_AB NC cycles apart (the 10th and the (10+NC)th; the same phase, so the
*   in-cycle ripple of E, about 1/(2Q), cancels):
*   alpha_sim = ln(E_1/E_2)/(2*(t_2 - t_1)), f_sim = NC/(t_2 - t_1), q_sim = pi*f_sim/alpha_sim.
* Figures: f_model_hz_X (the loaded frequency), f_sim_hz_X, f_err_ppm_X (simulated against
*   loaded, signed, for information), q_model_X, q_sim_X and
*   q_err_pct_X = 100*|q_sim/q_model - 1| for each crystal X; q_err_pct_worst, the largest
*   (limit 2 %).
* Cycles: NC = 200. The energy falls by 2*pi*NC/Q over them, 1.3 % at Q = 1e5 and 4.2 % at 3e4;
*   E is read to a few 1e-7 of itself, so Q to about 2e-5: a numerical damping that moved Q by
*   2 % moves that fall by 2 %, 1,000 times the resolution. Trapezoidal integration at a step h
*   of T/100 gives q_sim/q_model = (1 - (omega*h)^2/12)*(1 + (omega*h/2)^2) = 1.00066 and a
*   frequency (omega*h)^2/12 = 329 ppm under the loaded one; the four crystals agree with both
*   within 0.003 % and 1 ppm.
* Needs no model library and no OSDI; 'set num_threads=1' is set below. Exits with status 1 if a
* measurement fails.

.include xtal.sp

.param cl10 = 5p                 $ load between the pins, 10 MHz range
.param cl50 = 4p                 $ load between the pins, 50 MHz range
.param cpad = 1p                 $ pad and board per pin, inside the crystal model
.param cx10 = {2*cl10 - cpad}    $ 9 pF to VSS on each pin: (9p + 1p)/2 = 5 pF between pins
.param cx50 = {2*cl50 - cpad}    $ 7 pF to VSS on each pin: (7p + 1p)/2 = 4 pF between pins
.param rdc = 1T                  $ DC path of each pin for the operating point: adds
*                                  1/(omega^2*C^2*rdc) = 2.5 uohm to R_m at 10 MHz, 0.16 uohm at 50 MHz
.param im10 = 100u               $ initial motional current, 10 MHz crystals (0 in the 50 MHz run)
.param im50 = 0                  $ initial motional current, 50 MHz crystals (100u in their run)

X10m_r10 a_10m_r10 b_10m_r10 0 xtal_10m_r10 im0={im10}
Ca_10m_r10 a_10m_r10 0 {cx10}
Cb_10m_r10 b_10m_r10 0 {cx10}
Ra_10m_r10 a_10m_r10 0 {rdc}
Rb_10m_r10 b_10m_r10 0 {rdc}

X10m_r40 a_10m_r40 b_10m_r40 0 xtal_10m_r40 im0={im10}
Ca_10m_r40 a_10m_r40 0 {cx10}
Cb_10m_r40 b_10m_r40 0 {cx10}
Ra_10m_r40 a_10m_r40 0 {rdc}
Rb_10m_r40 b_10m_r40 0 {rdc}

X50m_r10 a_50m_r10 b_50m_r10 0 xtal_50m_r10 im0={im50}
Ca_50m_r10 a_50m_r10 0 {cx50}
Cb_50m_r10 b_50m_r10 0 {cx50}
Ra_50m_r10 a_50m_r10 0 {rdc}
Rb_50m_r10 b_50m_r10 0 {rdc}

X50m_r30 a_50m_r30 b_50m_r30 0 xtal_50m_r30 im0={im50}
Ca_50m_r30 a_50m_r30 0 {cx50}
Cb_50m_r30 b_50m_r30 0 {cx50}
Ra_50m_r30 a_50m_r30 0 {rdc}
Rb_50m_r30 b_50m_r30 0 {rdc}

.option method=trap reltol=1e-3 chgtol=1e-13
.save v(a_10m_r10) v(b_10m_r10) v(x10m_r10.x1.m1) v(x10m_r10.x1.m2)
.save v(a_10m_r40) v(b_10m_r40) v(x10m_r40.x1.m1) v(x10m_r40.x1.m2)
.save v(a_50m_r10) v(b_50m_r10) v(x50m_r10.x1.m1) v(x50m_r10.x1.m2)
.save v(a_50m_r30) v(b_50m_r30) v(x50m_r30.x1.m1) v(x50m_r30.x1.m2)

.control
set num_threads=1
let nc = 200                     $ cycles between the two energy readings (see header)
let worst = 0
* analytic loaded Q and frequency: Q*sqrt(1 + C_m/(C_0 + C_L)), f_s*sqrt(1 + C_m/(C_0 + C_L)),
* C_m = 1/(omega_s*Q*R_m)
let qs_10m_r10 = sqrt(1 + 1/(2*pi*10e6*1e5*10*(2p + 5p)))
let qs_10m_r40 = sqrt(1 + 1/(2*pi*10e6*1e5*40*(2p + 5p)))
let qs_50m_r10 = sqrt(1 + 1/(2*pi*50e6*3e4*10*(2p + 4p)))
let qs_50m_r30 = sqrt(1 + 1/(2*pi*50e6*3e4*30*(2p + 4p)))

foreach fmhz 10 50
  if $fmhz = 10
    alterparam im10 = 100u
    alterparam im50 = 0
    set xnames = ( "10m_r10" "10m_r40" )
    let qnom = 1e5
  else
    alterparam im10 = 0
    alterparam im50 = 100u
    set xnames = ( "50m_r10" "50m_r30" )
    let qnom = 3e4
  end
  reset
  let fnom = $fmhz*1e6
  let tmax = 1/fnom/100          $ the project's maximum step, T/100
  let tstop = (nc + 12)/fnom
  tran $&tmax $&tstop 0 $&tmax
  foreach x $xnames
    let d = v(a_{$x}) - v(b_{$x})
    let lm = @l.x{$x}.x1.lm[inductance]
    let cm = @c.x{$x}.x1.cm[capacitance]
    let rm = @r.x{$x}.x1.rm[resistance]
    let c0 = @c.x{$x}.x1.c0[capacitance]
    let cp = @c.x{$x}.x1.cpa[capacitance] + @ca_{$x}[capacitance]
    let im = (v(x{$x}.x1.m2) - v(b_{$x}))/rm
    let vcm = v(x{$x}.x1.m1) - v(x{$x}.x1.m2)
    let en = 0.5*lm*im*im + 0.5*cm*vcm*vcm + 0.5*c0*d*d + 0.5*cp*(v(a_{$x})*v(a_{$x}) + v(b_{$x})*v(b_{$x}))
    let n1 = 10
    let n2 = n1 + nc
    let t1 = -1
    let t2 = -1
    let e1 = -1
    let e2 = -1
    meas tran t1 when d=0 rise=$&n1
    meas tran t2 when d=0 rise=$&n2
    if t1 <= 0 or t2 <= 0
      echo "ERROR: xtal_{$x}: a zero crossing was not found"
      quit 1
    end
    meas tran e1 find en at=$&t1
    meas tran e2 find en at=$&t2
    if e1 <= 0 or e2 <= 0 or e2 >= e1
      echo "ERROR: xtal_{$x}: an energy reading failed or the ring did not decay"
      quit 1
    end
    let alpha = ln(e1/e2)/(2*(t2 - t1))
    let fsim = nc/(t2 - t1)
    let fmod = fnom*qs_{$x}
    let qsim = pi*fsim/alpha
    let qmod = qnom*qs_{$x}
    let qerr = 100*abs(qsim/qmod - 1)
    let ferr = 1e6*(fsim/fmod - 1)
    echo "f_model_hz_{$x} = $&fmod"
    echo "f_sim_hz_{$x} = $&fsim"
    echo "f_err_ppm_{$x} = $&ferr"
    echo "q_model_{$x} = $&qmod"
    echo "q_sim_{$x} = $&qsim"
    echo "q_err_pct_{$x} = $&qerr"
    if qerr > worst
      let worst = qerr
    end
  end
end
echo "q_err_pct_worst = $&worst"
.endc

.end
