DICE latch adjacent and same-state pair strikes, schematic, tt 25 C 3.3 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

* sizes in um
.param lg=0.5 wn=0.75 wp=1.5 wa=0.75

* strike pulse
.param q=150f taurise=5p taufall=100p tstrike=3n
.func strike() {time > tstrike ? q/(taufall-taurise)*(exp(-(time-tstrike)/taufall) - exp(-(time-tstrike)/taurise)) : 0}

.subckt dicelatch gate d d_n x1 x2 x3 x4 vpwr vgnd
xp1 x1 x4 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg}
xn1 x1 x2 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
xp2 x2 x1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg}
xn2 x2 x3 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
xp3 x3 x2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg}
xn3 x3 x4 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}
xp4 x4 x3 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lg}
xn4 x4 x1 vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lg}

* access
xa1 x1 gate d vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wa} l={lg}
xa2 x2 gate d_n vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wa} l={lg}
xa3 x3 gate d vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wa} l={lg}
xa4 x4 gate d_n vgnd sky130_fd_pr__nfet_g5v0d10v5 w={wa} l={lg}
.ends

* supplies and write
vpwr vpwr 0 3.3
vgate gate 0 pwl(0 3.3 0.8n 3.3 0.85n 0)
vd_0101 d_0101 0 0
vdn_0101 dn_0101 0 3.3
vd_1010 d_1010 0 3.3
vdn_1010 dn_1010 0 0

* A B source sets no breakpoint, so this PWL corner puts a time step on the start of the strike.
vmark mark 0 pwl(0 0 {tstrike} 0 {tstrike+1p} 1)
rmark mark 0 1k

* one latch per run, node Xi named xi_RUN_STATE
* a node storing 1 loses the charge, a node storing 0 gains it

* stored 0101
xl_x1_0101 gate d_0101 dn_0101 x1_x1_0101 x2_x1_0101 x3_x1_0101 x4_x1_0101 vpwr 0 dicelatch
bx1_x1_0101 0 x1_x1_0101 i=strike()
xl_x2_0101 gate d_0101 dn_0101 x1_x2_0101 x2_x2_0101 x3_x2_0101 x4_x2_0101 vpwr 0 dicelatch
bx2_x2_0101 x2_x2_0101 0 i=strike()
xl_x3_0101 gate d_0101 dn_0101 x1_x3_0101 x2_x3_0101 x3_x3_0101 x4_x3_0101 vpwr 0 dicelatch
bx3_x3_0101 0 x3_x3_0101 i=strike()
xl_x4_0101 gate d_0101 dn_0101 x1_x4_0101 x2_x4_0101 x3_x4_0101 x4_x4_0101 vpwr 0 dicelatch
bx4_x4_0101 x4_x4_0101 0 i=strike()
xl_x1x2_0101 gate d_0101 dn_0101 x1_x1x2_0101 x2_x1x2_0101 x3_x1x2_0101 x4_x1x2_0101 vpwr 0 dicelatch
bx1_x1x2_0101 0 x1_x1x2_0101 i=strike()
bx2_x1x2_0101 x2_x1x2_0101 0 i=strike()
xl_x2x3_0101 gate d_0101 dn_0101 x1_x2x3_0101 x2_x2x3_0101 x3_x2x3_0101 x4_x2x3_0101 vpwr 0 dicelatch
bx2_x2x3_0101 x2_x2x3_0101 0 i=strike()
bx3_x2x3_0101 0 x3_x2x3_0101 i=strike()
xl_x3x4_0101 gate d_0101 dn_0101 x1_x3x4_0101 x2_x3x4_0101 x3_x3x4_0101 x4_x3x4_0101 vpwr 0 dicelatch
bx3_x3x4_0101 0 x3_x3x4_0101 i=strike()
bx4_x3x4_0101 x4_x3x4_0101 0 i=strike()
xl_x4x1_0101 gate d_0101 dn_0101 x1_x4x1_0101 x2_x4x1_0101 x3_x4x1_0101 x4_x4x1_0101 vpwr 0 dicelatch
bx4_x4x1_0101 x4_x4x1_0101 0 i=strike()
bx1_x4x1_0101 0 x1_x4x1_0101 i=strike()
xl_x1x3_0101 gate d_0101 dn_0101 x1_x1x3_0101 x2_x1x3_0101 x3_x1x3_0101 x4_x1x3_0101 vpwr 0 dicelatch
bx1_x1x3_0101 0 x1_x1x3_0101 i=strike()
bx3_x1x3_0101 0 x3_x1x3_0101 i=strike()
xl_x2x4_0101 gate d_0101 dn_0101 x1_x2x4_0101 x2_x2x4_0101 x3_x2x4_0101 x4_x2x4_0101 vpwr 0 dicelatch
bx2_x2x4_0101 x2_x2x4_0101 0 i=strike()
bx4_x2x4_0101 x4_x2x4_0101 0 i=strike()

* stored 1010
xl_x1_1010 gate d_1010 dn_1010 x1_x1_1010 x2_x1_1010 x3_x1_1010 x4_x1_1010 vpwr 0 dicelatch
bx1_x1_1010 x1_x1_1010 0 i=strike()
xl_x2_1010 gate d_1010 dn_1010 x1_x2_1010 x2_x2_1010 x3_x2_1010 x4_x2_1010 vpwr 0 dicelatch
bx2_x2_1010 0 x2_x2_1010 i=strike()
xl_x3_1010 gate d_1010 dn_1010 x1_x3_1010 x2_x3_1010 x3_x3_1010 x4_x3_1010 vpwr 0 dicelatch
bx3_x3_1010 x3_x3_1010 0 i=strike()
xl_x4_1010 gate d_1010 dn_1010 x1_x4_1010 x2_x4_1010 x3_x4_1010 x4_x4_1010 vpwr 0 dicelatch
bx4_x4_1010 0 x4_x4_1010 i=strike()
xl_x1x2_1010 gate d_1010 dn_1010 x1_x1x2_1010 x2_x1x2_1010 x3_x1x2_1010 x4_x1x2_1010 vpwr 0 dicelatch
bx1_x1x2_1010 x1_x1x2_1010 0 i=strike()
bx2_x1x2_1010 0 x2_x1x2_1010 i=strike()
xl_x2x3_1010 gate d_1010 dn_1010 x1_x2x3_1010 x2_x2x3_1010 x3_x2x3_1010 x4_x2x3_1010 vpwr 0 dicelatch
bx2_x2x3_1010 0 x2_x2x3_1010 i=strike()
bx3_x2x3_1010 x3_x2x3_1010 0 i=strike()
xl_x3x4_1010 gate d_1010 dn_1010 x1_x3x4_1010 x2_x3x4_1010 x3_x3x4_1010 x4_x3x4_1010 vpwr 0 dicelatch
bx3_x3x4_1010 x3_x3x4_1010 0 i=strike()
bx4_x3x4_1010 0 x4_x3x4_1010 i=strike()
xl_x4x1_1010 gate d_1010 dn_1010 x1_x4x1_1010 x2_x4x1_1010 x3_x4x1_1010 x4_x4x1_1010 vpwr 0 dicelatch
bx4_x4x1_1010 0 x4_x4x1_1010 i=strike()
bx1_x4x1_1010 x1_x4x1_1010 0 i=strike()
xl_x1x3_1010 gate d_1010 dn_1010 x1_x1x3_1010 x2_x1x3_1010 x3_x1x3_1010 x4_x1x3_1010 vpwr 0 dicelatch
bx1_x1x3_1010 x1_x1x3_1010 0 i=strike()
bx3_x1x3_1010 x3_x1x3_1010 0 i=strike()
xl_x2x4_1010 gate d_1010 dn_1010 x1_x2x4_1010 x2_x2x4_1010 x3_x2x4_1010 x4_x2x4_1010 vpwr 0 dicelatch
bx2_x2x4_1010 0 x2_x2x4_1010 i=strike()
bx4_x2x4_1010 0 x4_x2x4_1010 i=strike()

.control
set num_threads=1
save all @bx1_x1_0101[i]
tran 1p 6n 0 5p

* Resample on a 1 ps grid so that index 2990 is 2.99 ns, just before the strike, and the last index is 6 ns.
linearize
meas tran charge integ @bx1_x1_0101[i] from=2.9n to=6n
let last = length(time) - 1
foreach state 0101 1010
  foreach run x1 x2 x3 x4 x1x2 x2x3 x3x4 x4x1 x1x3 x2x4
    let b1 = v(x1_{$run}_{$state})[2990] gt 1.65
    let b2 = v(x2_{$run}_{$state})[2990] gt 1.65
    let b3 = v(x3_{$run}_{$state})[2990] gt 1.65
    let b4 = v(x4_{$run}_{$state})[2990] gt 1.65
    let a1 = v(x1_{$run}_{$state})[$&last] gt 1.65
    let a2 = v(x2_{$run}_{$state})[$&last] gt 1.65
    let a3 = v(x3_{$run}_{$state})[$&last] gt 1.65
    let a4 = v(x4_{$run}_{$state})[$&last] gt 1.65
    let before = 1000*b1 + 100*b2 + 10*b3 + b4
    let after = 1000*a1 + 100*a2 + 10*a3 + a4
    let written = before eq $state
    let kept = after eq before
    let flipped = after eq 1111 - before
    if written eq 0
      echo "$run stored $state write failed, held $&b1$&b2$&b3$&b4"
    else
      if flipped
        echo "$run stored $state after $&a1$&a2$&a3$&a4 flipped yes"
      else
        if kept
          echo "$run stored $state after $&a1$&a2$&a3$&a4 flipped no"
        else
          echo "$run stored $state after $&a1$&a2$&a3$&a4 flipped no, left mixed"
        end
      end
    end
  end
end
.endc

.end
