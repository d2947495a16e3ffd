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
