* Envelope decoder in d_cosim, driving EN and HI through kit buffers

* Bridges
* The input bridge has one threshold, because a band of unknown would make each clock edge
* two posedges in Icarus. Its nodes end up in XSPICE vectors, which take no bracketed names,
* so decks drive CLKC, RSTN and CODE6 to CODE0 from plain nodes.
.model lynsa_logic_in adc_bridge(in_low={vdrv/2} in_high={vdrv/2} rise_delay=10p fall_delay=10p)
.model lynsa_logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=60p t_fall=60p)

* Output buffers
* A buf_2 on every line, from VDRV, drives one unit latch input and its wire.
.subckt lynsa_decoder_buffers en_level16 en_level15 en_level14 en_level13 en_level12 en_level11
+ en_level10 en_level9 en_level8 en_level7 en_level6 en_level5 en_level4 en_level3 en_level2
+ en_level1 en_level0 hi_level16 hi_level15 hi_level14 hi_level13 hi_level12 hi_level11 hi_level10
+ hi_level9 hi_level8 hi_level7 hi_level6 hi_level5 hi_level4 hi_level3 hi_level2 hi_level1
+ hi_level0 EN[16] EN[15] EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5] EN[4]
+ EN[3] EN[2] EN[1] EN[0] HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7] HI[6]
+ HI[5] HI[4] HI[3] HI[2] HI[1] HI[0] VDRV VSS
xen16 en_level16 VSS VSS VDRV VDRV EN[16] sky130_fd_sc_hd__buf_2
xen15 en_level15 VSS VSS VDRV VDRV EN[15] sky130_fd_sc_hd__buf_2
xen14 en_level14 VSS VSS VDRV VDRV EN[14] sky130_fd_sc_hd__buf_2
xen13 en_level13 VSS VSS VDRV VDRV EN[13] sky130_fd_sc_hd__buf_2
xen12 en_level12 VSS VSS VDRV VDRV EN[12] sky130_fd_sc_hd__buf_2
xen11 en_level11 VSS VSS VDRV VDRV EN[11] sky130_fd_sc_hd__buf_2
xen10 en_level10 VSS VSS VDRV VDRV EN[10] sky130_fd_sc_hd__buf_2
xen9 en_level9 VSS VSS VDRV VDRV EN[9] sky130_fd_sc_hd__buf_2
xen8 en_level8 VSS VSS VDRV VDRV EN[8] sky130_fd_sc_hd__buf_2
xen7 en_level7 VSS VSS VDRV VDRV EN[7] sky130_fd_sc_hd__buf_2
xen6 en_level6 VSS VSS VDRV VDRV EN[6] sky130_fd_sc_hd__buf_2
xen5 en_level5 VSS VSS VDRV VDRV EN[5] sky130_fd_sc_hd__buf_2
xen4 en_level4 VSS VSS VDRV VDRV EN[4] sky130_fd_sc_hd__buf_2
xen3 en_level3 VSS VSS VDRV VDRV EN[3] sky130_fd_sc_hd__buf_2
xen2 en_level2 VSS VSS VDRV VDRV EN[2] sky130_fd_sc_hd__buf_2
xen1 en_level1 VSS VSS VDRV VDRV EN[1] sky130_fd_sc_hd__buf_2
xen0 en_level0 VSS VSS VDRV VDRV EN[0] sky130_fd_sc_hd__buf_2
xhi16 hi_level16 VSS VSS VDRV VDRV HI[16] sky130_fd_sc_hd__buf_2
xhi15 hi_level15 VSS VSS VDRV VDRV HI[15] sky130_fd_sc_hd__buf_2
xhi14 hi_level14 VSS VSS VDRV VDRV HI[14] sky130_fd_sc_hd__buf_2
xhi13 hi_level13 VSS VSS VDRV VDRV HI[13] sky130_fd_sc_hd__buf_2
xhi12 hi_level12 VSS VSS VDRV VDRV HI[12] sky130_fd_sc_hd__buf_2
xhi11 hi_level11 VSS VSS VDRV VDRV HI[11] sky130_fd_sc_hd__buf_2
xhi10 hi_level10 VSS VSS VDRV VDRV HI[10] sky130_fd_sc_hd__buf_2
xhi9 hi_level9 VSS VSS VDRV VDRV HI[9] sky130_fd_sc_hd__buf_2
xhi8 hi_level8 VSS VSS VDRV VDRV HI[8] sky130_fd_sc_hd__buf_2
xhi7 hi_level7 VSS VSS VDRV VDRV HI[7] sky130_fd_sc_hd__buf_2
xhi6 hi_level6 VSS VSS VDRV VDRV HI[6] sky130_fd_sc_hd__buf_2
xhi5 hi_level5 VSS VSS VDRV VDRV HI[5] sky130_fd_sc_hd__buf_2
xhi4 hi_level4 VSS VSS VDRV VDRV HI[4] sky130_fd_sc_hd__buf_2
xhi3 hi_level3 VSS VSS VDRV VDRV HI[3] sky130_fd_sc_hd__buf_2
xhi2 hi_level2 VSS VSS VDRV VDRV HI[2] sky130_fd_sc_hd__buf_2
xhi1 hi_level1 VSS VSS VDRV VDRV HI[1] sky130_fd_sc_hd__buf_2
xhi0 hi_level0 VSS VSS VDRV VDRV HI[0] sky130_fd_sc_hd__buf_2
.ends

* Bare decoder, CODE driven by the deck
.subckt lynsa_decoder_cosim CLKC RSTN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN[16] EN[15] EN[14]
+ EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0] HI[16]
+ HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2] HI[1]
+ HI[0] VDRV VSS
ainputs [CLKC RSTN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] [clock reset code6 code5 code4 code3
+ code2 code1 code0] lynsa_logic_in
adecoder [clock reset code6 code5 code4 code3 code2 code1 code0] [en16 en15 en14 en13 en12 en11 en10
+ en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4
+ hi3 hi2 hi1 hi0] null image
.model image d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/lynsa_decoder.vvp"] delay=10p
aoutputs [en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14
+ hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] [en_level16 en_level15 en_level14
+ en_level13 en_level12 en_level11 en_level10 en_level9 en_level8 en_level7 en_level6 en_level5
+ en_level4 en_level3 en_level2 en_level1 en_level0 hi_level16 hi_level15 hi_level14 hi_level13
+ hi_level12 hi_level11 hi_level10 hi_level9 hi_level8 hi_level7 hi_level6 hi_level5 hi_level4
+ hi_level3 hi_level2 hi_level1 hi_level0] lynsa_logic_out
xbuffers en_level16 en_level15 en_level14 en_level13 en_level12 en_level11 en_level10 en_level9
+ en_level8 en_level7 en_level6 en_level5 en_level4 en_level3 en_level2 en_level1 en_level0
+ hi_level16 hi_level15 hi_level14 hi_level13 hi_level12 hi_level11 hi_level10 hi_level9 hi_level8
+ hi_level7 hi_level6 hi_level5 hi_level4 hi_level3 hi_level2 hi_level1 hi_level0 EN[16] EN[15]
+ EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0]
+ HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2]
+ HI[1] HI[0] VDRV VSS lynsa_decoder_buffers
.ends

* Codes 56 to 71, one a CLKC cycle after reset
.subckt lynsa_play_staircase CLKC RSTN EN[16] EN[15] EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8]
+ EN[7] EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0] HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10]
+ HI[9] HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2] HI[1] HI[0] VDRV VSS
ainputs [CLKC RSTN] [clock reset] lynsa_logic_in
adecoder [clock reset] [en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] null image
.model image d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/staircase.vvp"] delay=10p
aoutputs [en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14
+ hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] [en_level16 en_level15 en_level14
+ en_level13 en_level12 en_level11 en_level10 en_level9 en_level8 en_level7 en_level6 en_level5
+ en_level4 en_level3 en_level2 en_level1 en_level0 hi_level16 hi_level15 hi_level14 hi_level13
+ hi_level12 hi_level11 hi_level10 hi_level9 hi_level8 hi_level7 hi_level6 hi_level5 hi_level4
+ hi_level3 hi_level2 hi_level1 hi_level0] lynsa_logic_out
xbuffers en_level16 en_level15 en_level14 en_level13 en_level12 en_level11 en_level10 en_level9
+ en_level8 en_level7 en_level6 en_level5 en_level4 en_level3 en_level2 en_level1 en_level0
+ hi_level16 hi_level15 hi_level14 hi_level13 hi_level12 hi_level11 hi_level10 hi_level9 hi_level8
+ hi_level7 hi_level6 hi_level5 hi_level4 hi_level3 hi_level2 hi_level1 hi_level0 EN[16] EN[15]
+ EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0]
+ HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2]
+ HI[1] HI[0] VDRV VSS lynsa_decoder_buffers
.ends

* Envelope of 12 codes, one a CLKC cycle after reset
.subckt lynsa_play_chip CLKC RSTN EN[16] EN[15] EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7]
+ EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0] HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9]
+ HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2] HI[1] HI[0] VDRV VSS
ainputs [CLKC RSTN] [clock reset] lynsa_logic_in
adecoder [clock reset] [en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] null image
.model image d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/chip.vvp"] delay=10p
aoutputs [en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14
+ hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] [en_level16 en_level15 en_level14
+ en_level13 en_level12 en_level11 en_level10 en_level9 en_level8 en_level7 en_level6 en_level5
+ en_level4 en_level3 en_level2 en_level1 en_level0 hi_level16 hi_level15 hi_level14 hi_level13
+ hi_level12 hi_level11 hi_level10 hi_level9 hi_level8 hi_level7 hi_level6 hi_level5 hi_level4
+ hi_level3 hi_level2 hi_level1 hi_level0] lynsa_logic_out
xbuffers en_level16 en_level15 en_level14 en_level13 en_level12 en_level11 en_level10 en_level9
+ en_level8 en_level7 en_level6 en_level5 en_level4 en_level3 en_level2 en_level1 en_level0
+ hi_level16 hi_level15 hi_level14 hi_level13 hi_level12 hi_level11 hi_level10 hi_level9 hi_level8
+ hi_level7 hi_level6 hi_level5 hi_level4 hi_level3 hi_level2 hi_level1 hi_level0 EN[16] EN[15]
+ EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5] EN[4] EN[3] EN[2] EN[1] EN[0]
+ HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7] HI[6] HI[5] HI[4] HI[3] HI[2]
+ HI[1] HI[0] VDRV VSS lynsa_decoder_buffers
.ends
