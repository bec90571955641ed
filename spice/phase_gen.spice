* ----------------------------------------------------------------------------
* phase_gen.spice   two-phase clock, bank lines and comparator strobe
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- delay stages
* An rppd and MIM RC read by two inverters, so the ramp stays inside the
* stage and every output edge is sharp. The delay follows R*C and the
* inverter threshold, not the transistors' drive. Only one edge is delayed:
* a switch resets the RC node at once on the other edge, so the stage
* spends no time on a ramp that nothing uses.

* falling edge delayed, rising edge passed at once
.subckt phase_fall in inb out outb vdd vss rlen=96u cside=11.5u
xres   in   ramp vss  rppd w=0.5u l={rlen} m=1 b=0
xcap   ramp vss       cap_cmim w={cside} l={cside} m=1
xset   ramp inb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1    ; 200 fF in 3 ns
xsns   outb ramp vdd vss                         sg13g2_inv_1
xout   out  outb vdd vss                         sg13g2_inv_1
.ends phase_fall

* rising edge delayed, falling edge passed at once
.subckt phase_rise in inb out vdd vss rlen=96u cside=11.5u
xres   in   ramp vss  rppd w=0.5u l={rlen} m=1 b=0
xcap   ramp vss       cap_cmim w={cside} l={cside} m=1
xclr   ramp inb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1    ; 500 fF in 3 ns
xsns   sense ramp vdd vss                        sg13g2_inv_1
xout   out  sense vdd vss                        sg13g2_inv_1
.ends phase_rise

* ---------------------------------------------------------------- generator
.subckt phase_gen clk en calb gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b
+ a0e a1e b0e b1e ra rab rb rbb ckc vdd vss

* clock gate and start
* The start latch holds p2 and the bank lines off until the first gated
* clock, so enable never cuts a phase short.
xgate    gclk_int clk en vdd vss                 sg13g2_lgcp_1
xgclk    gclk gclk_int vdd vss                   sg13g2_buf_1   ; 20 fF to the search
xstart   started vdd gclk_int en vdd vss         sg13g2_dlhrq_1
xstartn  started_n started vdd vss               sg13g2_inv_1

* phase requests
* Before the first clock p1 and p1e are held high, so every branch plate
* sits on VCMI, VOCM or a driven input, and none floats in power-down.
xreq1    p1_int_n gclk_int started_n p2_lateb vdd vss  sg13g2_o21ai_1
xreq1i   p1_int p1_int_n vdd vss                 sg13g2_inv_1
xreq2    p2_int gclk_int started_n p1_late vdd vss  sg13g2_nor3_1

* early phases
xearly1  p1e p1_int vdd vss                      sg13g2_buf_2   ; 150 fF in 0.5 ns
xearly2  p2e p2_int vdd vss                      sg13g2_buf_2

* main phases, falling 3 ns after the early ones
* p2 also rises 5 ns late, behind the bank lines that rise with p1_late.
xlag1    p1_int p1_int_n p1_lag p1_lagb vdd vss phase_fall rlen=40u cside=11.5u  ; 21 kOhm, 200 fF
xdrv1a   p1_lagc p1_lag vdd vss                  sg13g2_inv_2
xdrv1    p1  p1_lagc vdd vss                     sg13g2_inv_4   ; 250 fF in 0.5 ns
xdrv1b   p1b p1_lag  vdd vss                     sg13g2_inv_4
xlag2    p2_int vdd p2_lag p2_lagb vdd vss phase_fall rlen=70u cside=11.5u  ; 5 ns
xdrv2a   p2_lagc p2_lag vdd vss                  sg13g2_inv_2
xdrv2    p2  p2_lagc vdd vss                     sg13g2_inv_4
xdrv2b   p2b p2_lag  vdd vss                     sg13g2_inv_4

* non-overlap gap after p1: bank lines change inside it
* p1 falls: virtual-ground lines off. w1 falls: output lines off and the
* counter steps. p1_late falls: output lines on, virtual-ground lines 2 ns
* later, and p2 5 ns later.
xgapw    p1 p1b w1 w1_n           vdd vss phase_fall rlen=40u cside=11.5u   ; 3 ns
xgapl    w1 w1_n p1_late p1_lateb vdd vss phase_fall rlen=150u cside=11.5u  ; 10 ns

* non-overlap gap after p2
xgap2    p2 p2b p2_late p2_lateb  vdd vss phase_fall rlen=167u cside=11.5u  ; 12 ns

* line windows
xwinv    window_v p1 p1_late vdd vss             sg13g2_nor2b_1
xwino    window_o w1 p1_late vdd vss             sg13g2_nor2b_1
* The lines start one buffer after the resets drop, so no bank is reset
* and connected at once when the first clock arrives.
xstartd  started_nd started_n vdd vss            sg13g2_buf_1
xonv     on_v_req window_v started_nd vdd vss    sg13g2_nor2_1
xono     on_o window_o started_nd vdd vss        sg13g2_nor2_1

* A virtual-ground line closes 2 ns after its output-side line, so the
* output plate's jump to the op-amp output passes no charge into the
* virtual ground, and it still opens at once with p1.
xonvn    on_v_req_n on_v_req vdd vss             sg13g2_inv_1
xonvd    on_v_req on_v_req_n on_v vdd vss phase_rise rlen=20u cside=11.5u  ; 10 kOhm, 200 fF

* bank state
* A two-bit Johnson counter stepped as the output lines go off. Each flop
* takes the other's output directly, and the buffer puts the state change
* behind the lines' own switch-off.
xstep    count window_o vdd vss                  sg13g2_buf_1
xc0      c0 c0_n count c1_n en vdd vss           sg13g2_dfrbp_1
xc1      c1 c1_n count c0   en vdd vss           sg13g2_dfrbp_1

* virtual-ground lines, nMOS gates only
* All four are on before the first clock, so with both banks reset every
* op-amp input sits on VCMI in power-down.
xdeva0   a0e_n c0_n c1_n on_v vdd vss            sg13g2_nand3_1
xdevb0   b0e_n c0   c1_n on_v vdd vss            sg13g2_nand3_1
xdeva1   a1e_n c0   c1   on_v vdd vss            sg13g2_nand3_1
xdevb1   b1e_n c0_n c1   on_v vdd vss            sg13g2_nand3_1
xlva0    a0e a0e_n started vdd vss               sg13g2_nand2_2 ; 40 fF in 0.3 ns
xlvb0    b0e b0e_n started vdd vss               sg13g2_nand2_2
xlva1    a1e a1e_n started vdd vss               sg13g2_nand2_2
xlvb1    b1e b1e_n started vdd vss               sg13g2_nand2_2

* output lines and complements for the transmission gates
xdeoa0   a0_n c0_n c1_n on_o vdd vss             sg13g2_nand3_1
xdeob0   b0_n c0   c1_n on_o vdd vss             sg13g2_nand3_1
xdeoa1   a1_n c0   c1   on_o vdd vss             sg13g2_nand3_1
xdeob1   b1_n c0_n c1   on_o vdd vss             sg13g2_nand3_1
xloa0    a0  a0_n vdd vss                        sg13g2_inv_2   ; 80 fF in 0.3 ns
xlob0    b0  b0_n vdd vss                        sg13g2_inv_2
xloa1    a1  a1_n vdd vss                        sg13g2_inv_2
xlob1    b1  b1_n vdd vss                        sg13g2_inv_2
xloa0b   a0b a0 vdd vss                          sg13g2_inv_2
xlob0b   b0b b0 vdd vss                          sg13g2_inv_2
xloa1b   a1b a1 vdd vss                          sg13g2_inv_2
xlob1b   b1b b1 vdd vss                          sg13g2_inv_2

* idle-bank reset while cal is high
* A bank is reset only while the other bank's output lines are on, so its
* reset is off through the whole window before its own lines rise. Before
* the first clock both banks are held.
xidlea   busy_b_n b0 b1 started_n vdd vss        sg13g2_nor3_1
xidleb   busy_a_n a0 a1 started_n vdd vss        sg13g2_nor3_1
xrsta    ra busy_b_n calb vdd vss                sg13g2_nor2_1
xrstb    rb busy_a_n calb vdd vss                sg13g2_nor2_1
xrstab   rab ra vdd vss                          sg13g2_inv_1
xrstbb   rbb rb vdd vss                          sg13g2_inv_1

* comparator strobe, 70 ns into p1 and ended by p1e
* The delay lets the V3 branch of integrator2 finish its connection
* before the decision. Ending with p1e returns the comparator's kick to
* V3 while integrator3 still holds it in feedback.
xsdly    p1 p1b p1_strobe vdd vss phase_rise rlen=385u cside=18.3u  ; 200 kOhm, 500 fF
xckc     ckc p1e p1_strobe started vdd vss       sg13g2_and3_1

.ends phase_gen
