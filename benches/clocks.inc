* Hawtrak bench clocks
* Unit phases scaled by the supply node, so they ramp with it. With tracking = 1,
* P1E and P1 are high from t = 0 until the first sampling edge after tclk, so an
* operating point at t = 0 is taken in track with every plate driven. With
* tracking = 0 every phase is low until tclk, so the bootstrap capacitors charge
* while the supply ramps, as they do in the chip. With holding = 1, P2 is high
* until tclk as well, so the clocks are stopped in hold.
.param per={1/fclk}
.param tracking=1
.param holding=0
VU1E u1e 0 PULSE(1 0 {tclk+per/2-2.0n} 100p 100p {per/2+2.0n-100p} {per})
VU1 u1 0 PULSE(1 0 {tclk+per/2-1.5n} 100p 100p {per/2+1.5n-100p} {per})
VW1E w1e 0 PULSE(0 1 {tclk} 100p 100p {per/2-2.0n-100p} {per})
VW1 w1 0 PULSE(0 1 {tclk} 100p 100p {per/2-1.5n-100p} {per})
VU2 u2 0 PULSE(0 1 {tclk+per/2-0.5n} 100p 100p {per/2-0.5n-100p} {per})
EP1E p1es 0 vol='(tracking*v(u1e) + (1-tracking)*v(w1e))*v(vdd)'
EP1 p1s 0 vol='(tracking*v(u1) + (1-tracking)*v(w1))*v(vdd)'
VH2 h2 0 PWL(0 1 {tclk+1p} 1 {tclk+100p} 0)
EP2 p2s 0 vol='max(v(u2), holding*v(h2))*v(vdd)'

* 100 ohm into each phase pin
RP1E p1es p1e 100
RP1 p1s p1 100
RP2 p2s p2 100
