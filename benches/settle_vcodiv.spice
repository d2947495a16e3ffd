* Behavioural ring and divider for the settling run

* Bench only, never part of the IP. The ring and the divide-by-N are one phase integrator fitted to the
* transistor ring and divider at the corner. Node phase holds the divided phase less f_ref*time, in cycles,
* so it stays small and the solver's relative tolerance does not blur it over a long run.
.subckt settle_vcodiv vc fb phase vdd vss a0=5e9 a1=2e9 a2=0 ndiv=20 fref=250e6 phase0=0 delay=50p
+ rise=15p rout=1k

* integrate the divided frequency less f_ref
Cphase phase vss 1n
Bphase vss phase I = 1n*(({a0} + {a1}*v(vc,vss) + {a2}*v(vc,vss)*v(vc,vss))/{ndiv} - {fref})

* divided edge, late by the divider delay
* The tanh gain gives a 10 to 90% edge of length rise at f_ref.
Bedge edge vss V = 0.5*v(vdd,vss)*(1 + tanh({2.197/(6.283185307*fref*rise)}*sin(6.283185307*(v(phase,vss)
+ + {fref}*time + {phase0} - {delay}*({a0} + {a1}*v(vc,vss) + {a2}*v(vc,vss)*v(vc,vss))/{ndiv}))))

* keep short steps on every edge
* The solver's truncation error is judged on capacitor charge, and the detector input holds too little to
* shorten the step on an edge. Cstep charges with the edge, so every edge is taken in short steps.
Cstep edge vss 1p
Rout edge fb {rout}
Cwire fb vss {cwire}
.ends

* Step pacer for the settling run

* Bench only, never part of the IP, and connected to nothing but the phase of settle_vcodiv and vc. Two sine
* pairs on their own capacitors hold the solver to short steps near every reference and feedback edge, so
* the run can take long steps between edges. The inner window (about 150 ps each side of an edge) paces
* at fine, and the outer window (about 300 ps) at coarse, so that the step has shrunk before the fine
* sine would alias. The parameters a0 to delay must match those of settle_vcodiv.
.subckt settle_pacer vc phase vss a0=5e9 a1=2e9 a2=0 ndiv=20 fref=250e6 phase0=0 delay=50p tref=2n
+ tstart=2.6n fine=40e9 coarse=12e9 inner=0.233 outer=0.454

* distance to the nearest feedback and reference edge, as the sine of the phase
Bsfb sfb vss V = abs(sin(6.283185307*(v(phase,vss) + {fref}*time + {phase0}
+ - {delay}*({a0} + {a1}*v(vc,vss) + {a2}*v(vc,vss)*v(vc,vss))/{ndiv})))
Bsref sref vss V = abs(sin(6.283185307*{fref}*(time - {tref})))

* windows, the inner one open over the whole start
Bwin1 win1 vss V = (time < {tstart} ? 1 : max(0, 1 - pow(v(sfb,vss)/{inner}, 2))
+ + max(0, 1 - pow(v(sref,vss)/{inner}, 2)))
Bwin2 win2 vss V = max(0, 1 - pow(v(sfb,vss)/{outer}, 2)) + max(0, 1 - pow(v(sref,vss)/{outer}, 2))

* pacing charges
* A pair in quadrature keeps the truncation error large at every point of the sine.
Bfine1 fine1 vss V = v(win1,vss)*sin(6.283185307*{fine}*time)
Bfine2 fine2 vss V = v(win1,vss)*cos(6.283185307*{fine}*time)
Bcoarse1 coarse1 vss V = v(win2,vss)*sin(6.283185307*{coarse}*time)
Bcoarse2 coarse2 vss V = v(win2,vss)*cos(6.283185307*{coarse}*time)
Cfine1 fine1 vss 1p
Cfine2 fine2 vss 1p
Ccoarse1 coarse1 vss 1p
Ccoarse2 coarse2 vss 1p
.ends
