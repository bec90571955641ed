* ----------------------------------------------------------------------
* phase_gen.spice
* Gated two-phase clock, bank lines and comparator strobe
* ----------------------------------------------------------------------

.subckt phase_gen clk en gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b
+ a0e a1e b0e b1e ckc vdd vss

* clock gate
Xgate    gclk_int clk en vdd vss                      sg13g2_lgcp_1
Xgclk    gclk gclk_int vdd vss                        sg13g2_buf_1   ; 20 fF off-block load
Xstart   started started_n gclk_int vdd en vdd vss   sg13g2_dfrbp_1

* phase requests
* p1 is held high while EN is low, so that in power-down every branch plate
* sits on an input, VCMI or VOCM instead of floating between open switches.
Xenn     en_n en vdd vss                              sg13g2_inv_1
Xreq1    p1_req p2_late gclk_int vdd vss              sg13g2_nor2b_1
Xpdp1    p1_int p1_req en_n vdd vss                   sg13g2_or2_1
Xreq2    p2_int gclk_int started_n p1_late vdd vss    sg13g2_nor3_1

* early phases
Xearly1  p1e p1_int vdd vss                           sg13g2_buf_2   ; 150 fF in 0.5 ns
Xearly2  p2e p2_int vdd vss                           sg13g2_buf_2

* main phases and complements
* The tied nor4 pulls up through four series pMOS, so its capacitor sets
* a fall delay of about 3 ns at typ and 1.8 ns at fast_hot. The delay
* nodes of the p1 arm sit at 0 V in power-down, where a thin-oxide pMOS
* capacitor would invert and draw gate current (31 nA for 100 um2 at ff,
* 27 C and 1.32 V), so that arm's capacitors are thick-oxide pMOS, which
* draw none. Their capacitance halves as the node rises from 0.5 to 0.8 V
* (ff, 1.32 V), so the node crosses the next gate's threshold quickly.
* The p2 arm's nodes sit at VDD in power-down, and its thin-oxide
* capacitors draw no gate current there.
Xhold1   hold1_n p1_int p1_int p1_int p1_int vdd vss  sg13g2_nor4_1
Xhold1c  vdd hold1_n vdd vdd sg13_hv_pmos w=7.5u l=6.7u ng=1 m=1   ; 50 um2 gate, p1e lead
Xhold1i  hold1 hold1_n vdd vss                        sg13g2_inv_1
Xdrv1a   hold1_b hold1 vdd vss                        sg13g2_inv_2
Xdrv1    p1 hold1_b vdd vss                           sg13g2_inv_4   ; 250 fF in 0.5 ns
Xdrv1b   p1b hold1 vdd vss                            sg13g2_inv_4
Xhold2   hold2_n p2_int p2_int p2_int p2_int vdd vss  sg13g2_nor4_1
Xhold2c  vdd hold2_n vdd vdd sg13_lv_pmos w=5u l=3u ng=1 m=1   ; 15 um2 gate, p2e lead
Xhold2i  hold2 hold2_n vdd vss                        sg13g2_inv_1
Xdrv2a   hold2_b hold2 vdd vss                        sg13g2_inv_2
Xdrv2    p2 hold2_b vdd vss                           sg13g2_inv_4
Xdrv2b   p2b hold2 vdd vss                            sg13g2_inv_4

* non-overlap delays
* Each phase is sensed at its driven output, so the gap holds whatever
* the load. The first stage sets most of the gap, the second leaves time
* for the bank lines to settle before the next phase rises.
Xgap1a   gap1_n p1 p1 p1 p1 vdd vss                   sg13g2_nor4_1
Xgap1c   vdd gap1_n vdd vdd sg13_hv_pmos w=18.5u l=17.8u ng=1 m=1 ; 330 um2, 13.2 ns gap at fast_hot
Xgap1b   mid1 gap1_n vdd vss                          sg13g2_inv_1
Xgap1d   late1_n mid1 mid1 mid1 mid1 vdd vss          sg13g2_nor4_1
Xlate1c  vdd late1_n vdd vdd sg13_hv_pmos w=7.6u l=7.1u ng=1 m=1   ; 54 um2, late1 delay
Xgap1f   p1_late late1_n vdd vss                      sg13g2_inv_1
Xgap2a   gap2_n p2 p2 p2 p2 vdd vss                   sg13g2_nor4_1
Xgap2c   vdd gap2_n vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1  ; 100 um2, 13.2 ns gap at fast_hot
Xgap2b   mid2 gap2_n vdd vss                          sg13g2_inv_1
Xgap2d   late2_n mid2 mid2 mid2 mid2 vdd vss          sg13g2_nor4_1
Xlate2c  vdd late2_n vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1   ; 16 um2, 2 ns at fast_hot
Xgap2f   p2_late late2_n vdd vss                      sg13g2_inv_1

* bank state
* window is high from the fall of p1 to the fall of mid1. It blanks every
* line and clocks the Gray counter, so a line never changes in a phase.
* The first window only sets banked, which gives a0 to the first p2.
Xwindow  window p1 mid1 vdd vss                       sg13g2_nor2b_1
* The counter is released by started, not EN, because p1 falls at enable
* and the window that follows would clock it just after an EN release.
Xbanked  banked banked_n window vdd started vdd vss   sg13g2_dfrbp_1
Xnext0   next0 c0 c1_n banked vdd vss                 sg13g2_mux2_1
Xnext1   next1 c1 c0 banked vdd vss                   sg13g2_mux2_1
Xstate0  c0 c0_n window next0 started vdd vss         sg13g2_dfrbp_1
Xstate1  c1 c1_n window next1 started vdd vss         sg13g2_dfrbp_1
Xlines   lines_on window banked vdd vss               sg13g2_nor2b_1

* bank line decode
Xdeca0   a0_n c0_n c1_n lines_on vdd vss              sg13g2_nand3_1
Xdecb0   b0_n c0 c1_n lines_on vdd vss                sg13g2_nand3_1
Xdeca1   a1_n c0 c1 lines_on vdd vss                  sg13g2_nand3_1
Xdecb1   b1_n c0_n c1 lines_on vdd vss                sg13g2_nand3_1
* The straight lines of both banks stay on while EN is low, for the same
* reason as p1: the bank plates then follow VCMI and the op-amp outputs.
Xlinea0  a0 a0_n en vdd vss                           sg13g2_nand2_2 ; 80 fF in 0.3 ns
Xlineb0  b0 b0_n en vdd vss                           sg13g2_nand2_2
Xlinea1  a1 a1_n vdd vss                              sg13g2_inv_2
Xlineb1  b1 b1_n vdd vss                              sg13g2_inv_2
Xlinea0b a0b a0 vdd vss                               sg13g2_inv_2
Xlineb0b b0b b0 vdd vss                               sg13g2_inv_2
Xlinea1b a1b a1 vdd vss                               sg13g2_inv_2
Xlineb1b b1b b1 vdd vss                               sg13g2_inv_2

* early virtual-ground lines
* The bank's virtual-ground nMOS must open before its output gates, whose
* channel charge follows the output. vg_hold is cleared once p1e has
* fallen while p1 is still high, and the latch holds it low through the
* fall of the bank lines, because a gate released by p1's fall glitched
* high while the lines fell. The fall of mid1, where the next line rises,
* sets it again. p2e was too late for that, since p2 follows it within
* 0.3 ns on its rising edge. EN low sets it, so a0e and b0e follow the
* held lines in power-down.
Xvgclr   vg_clear p1e p1 vdd vss                      sg13g2_nor2b_1
Xvgset   vg_set mid1 vdd vss                          sg13g2_inv_1
Xvghold  vg_hold vg_clear vg_hold_n vdd vss           sg13g2_nor2_1
Xvgholdn vg_hold_n vg_set vg_hold en_n vdd vss        sg13g2_nor3_1
Xlinea0e a0e a0 vg_hold vdd vss                       sg13g2_and2_1  ; six 1 um gates
Xlinea1e a1e a1 vg_hold vdd vss                       sg13g2_and2_1
Xlineb0e b0e b0 vg_hold vdd vss                       sg13g2_and2_1
Xlineb1e b1e b1 vg_hold vdd vss                       sg13g2_and2_1

* comparator strobe
Xstrobe  strobe_n p1b p1b p1b p1b vdd vss             sg13g2_nor4_1
Xstrobec vdd strobe_n vdd vdd sg13_lv_pmos w=4u l=3u ng=1 m=1  ; 12 um2, 2.4 ns after p1
Xstrobeb strobe_ready strobe_n vdd vss                sg13g2_buf_1
* started keeps the strobe low in power-down, where p1 is held high
Xckcn    ckc_n p1e strobe_ready started vdd vss       sg13g2_nand3_1
Xckc     ckc ckc_n vdd vss                            sg13g2_inv_1

.ends
