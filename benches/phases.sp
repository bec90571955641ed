* phases: non-overlapping clock generator with its switch loads

* ----------------------------------------------------------------------
* phases.sp
* Phase generator gaps, bank lines and current
* ----------------------------------------------------------------------

.include $ROOT/spice/phase_gen.spice

* supplies
Vdut       vdd 0 {vdd}
Vstim      vdds 0 {vdd}

* clock runs before enable, enable rises at 1.1 us
Vclk       clk_in 0 pulse(0 {vdd} 0.25u 100p 100p 0.4999u 1u)
Ven        en_in 0 pwl(0 0 1.1u 0 1.1001u {vdd})
Xclkbuf    clk clk_in vdds 0 sg13g2_buf_1
Xenbuf     en en_in vdds 0 sg13g2_buf_1

Xdut       clk en gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b
+          a0e a1e b0e b1e ckc vdd 0 phase_gen

* lumped gate and wire loads of the switches, comparator and logic
Cp1        p1   0 250f
Cp1b       p1b  0 250f
Cp2        p2   0 250f
Cp2b       p2b  0 250f
Cp1e       p1e  0 150f
Cp2e       p2e  0 150f
Ca0        a0   0 80f
Ca0b       a0b  0 80f
Ca1        a1   0 80f
Ca1b       a1b  0 80f
Cb0        b0   0 80f
Cb0b       b0b  0 80f
Cb1        b1   0 80f
Cb1b       b1b  0 80f
Ca0e       a0e  0 20f
Ca1e       a1e  0 20f
Cb0e       b0e  0 20f
Cb1e       b1e  0 20f
Cckc       ckc  0 20f
Cgclk      gclk 0 20f

* Nodes inside off series stacks float at slow_cold and stall the operating
* point. A 1 Tohm shunt on every node settles them and adds well under 1 nA.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vdd) v(en) v(gclk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(a0) v(a0b) v(a1) v(a1b) v(b0) v(b0b) v(b1) v(b1b) v(a0e) v(a1e) v(b0e) v(b1e) v(ckc) i(vdut)
tran 0.5n 7u
wrdata phases.txt v(vdd) v(en) v(gclk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(a0) v(a0b) v(a1) v(a1b) v(b0) v(b0b) v(b1) v(b1b) v(a0e) v(a1e) v(b0e) v(b1e) v(ckc) i(vdut)
.endc
.end
