* Control-path noise at lock

* The detector's outputs are held as DC levels through 1 kOhm, so the pump sits in one switch state for
* each analysis. At lock both sources idle into the dump node and conduct into vctrl together only over
* the reset overlap, far too briefly for the dump amplifier to move the up-source gate. The analyses with
* a switch on therefore hold vp and dump at their idle values, through resistors that the control
* section drops from 1 TOhm to 1 mOhm. Held free, vp would run to a rail with up on alone, and dump would
* float with both on.
* vctrl is held at the lock voltage by a source whose current is the short-circuit noise of
* everything on the node (pump, filter resistor, presets), read through a noiseless current-sensing source.
* The ring's V-to-I drives the head and foot devices of its eight half-stages, held at their mean drain
* voltages. The probe sums vbp and vbn with the ring's sensitivities, so it reads fractional frequency.
.options rshunt=1e11
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias on, presets in loop mode, trim at the lock code
Ven en_src vss {vdd}
Ren en_src en 1k
Vsel sel_src vss 0
Rsel sel_src sel 1k
Vt0 t0_src vss @T0@
Vt1 t1_src vss @T1@
Vt2 t2_src vss @T2@
Vt3 t3_src vss @T3@
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k

* detector outputs, switched by alter in the analyses
Vup up_src vss 0
Vupb upb_src vss {vdd}
Vdn dn_src vss 0
Vdnb dnb_src vss {vdd}
Rup up_src up 1k
Rupb upb_src upb 1k
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k

* pump, filter, presets and V-to-I as in the IP
Xbias en ib_cp ib_pre vdd vss bias
Xcp up upb dn dnb t0 t1 t2 t3 ib_cp vctrl vdd vss cp
Xfilter vctrl vss filter
Xpresets ib_pre sel sel vctrl vc vdd vss presets
Vring ring_supply vss {vdd}
Xvtoi vc vbp vbn ring_supply vss ring_vtoi

* idle-state holds of the up-source gate and the dump node, noiseless
* The gate's hold carries ac 1 because it is the input of the up source's gm analysis.
Vhold_vp hold_vp vss 0 ac 1
Rhold_vp hold_vp xcp.vp 1e12 noisy=0
Vhold_dump hold_dump vss 0
Rhold_dump hold_dump xcp.dump 1e12 noisy=0

* vctrl held at lock, its current sensed, and the filter's series node and dump charged to it
.ic v(xfilter.vz)=@VLOCK@ v(xcp.dump)=@VLOCK@
Vlock hold vss @VLOCK@ ac 1
Vsense hold vctrl 0
Hsense isc vss Vsense 1

* ring tail devices as the V-to-I's load, on the ring's own supply
Vhead head vss @VHEAD@
Vfoot foot vss @VFOOT@
@TAILS@

* fractional-frequency probe
Eprobe_p probe_p vss vbp vss @WEIGHT_P@
Eprobe_n probe probe_p vbn vss @WEIGHT_N@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
