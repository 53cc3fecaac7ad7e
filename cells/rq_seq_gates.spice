* Made by flow/run.sh through scripts/gate_netlist.py from the routed rq_seq (write_cdl). Do not edit.
* make gates writes the kit's cells that it uses, with junctions, to build/cells/rq_seq_kit_cells.spice.

.subckt rq_seq_gates VDD VSS clk rst_n en bias_en pre_n ready
X_41_ count_0_ VSS VSS VDD VDD _05_ sky130_fd_sc_hd__inv_1
X_42_ net1 net2 VSS VSS VDD VDD run sky130_fd_sc_hd__and2_1
X_43_ net1 net2 bias_q VSS VSS VDD VDD net3 sky130_fd_sc_hd__and3_1
X_44_ net1 net2 pre_q VSS VSS VDD VDD net4 sky130_fd_sc_hd__and3_1
X_45_ net1 net2 ready_q VSS VSS VDD VDD net5 sky130_fd_sc_hd__and3_1
Xinput2 en VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s25_1
X_47_ net10 sync_second VSS VSS VDD VDD _08_ sky130_fd_sc_hd__or2_2
X_48_ count_3_ VSS VSS VDD VDD _19_ sky130_fd_sc_hd__inv_1
X_49_ count_2_ count_1_ count_4_ sync_second VSS VSS VDD VDD _20_ sky130_fd_sc_hd__nor4b_1
X_50_ count_6_ count_0_ VSS VSS VDD VDD _21_ sky130_fd_sc_hd__nor2_1
X_51_ _19_ count_5_ _20_ _21_ net11 VSS VSS VDD VDD _09_ sky130_fd_sc_hd__a41o_1
X_52_ count_4_ _06_ VSS VSS VDD VDD _22_ sky130_fd_sc_hd__nand2_1
X_53_ count_3_ count_5_ count_2_ count_6_ VSS VSS VDD VDD _23_ sky130_fd_sc_hd__nand4bb_4
X_54_ _22_ _23_ VSS VSS VDD VDD _24_ sky130_fd_sc_hd__nor2_1
X_55_ sync_second _24_ net9 VSS VSS VDD VDD _10_ sky130_fd_sc_hd__a21o_1
X_56_ _22_ _23_ VSS VSS VDD VDD _25_ sky130_fd_sc_hd__or2_4
X_57_ count_6_ _00_ sync_second VSS VSS VDD VDD _26_ sky130_fd_sc_hd__and3_2
X_58_ _00_ sync_second count_6_ VSS VSS VDD VDD _27_ sky130_fd_sc_hd__a21oi_1
X_59_ _25_ _26_ _27_ VSS VSS VDD VDD _11_ sky130_fd_sc_hd__a21oi_2
X_60_ _22_ _23_ sync_second VSS VSS VDD VDD _28_ sky130_fd_sc_hd__o21ai_2
X_61_ count_0_ _28_ VSS VSS VDD VDD _12_ sky130_fd_sc_hd__xnor2_1
X_62_ count_5_ VSS VSS VDD VDD _29_ sky130_fd_sc_hd__inv_1
X_63_ sync_second _01_ VSS VSS VDD VDD _30_ sky130_fd_sc_hd__nand2_1
X_64_ _29_ sync_second _24_ _30_ VSS VSS VDD VDD _13_ sky130_fd_sc_hd__o22ai_1
X_65_ count_4_ _02_ sync_second VSS VSS VDD VDD _31_ sky130_fd_sc_hd__mux2i_1
X_66_ _25_ _31_ VSS VSS VDD VDD _14_ sky130_fd_sc_hd__nand2_1
X_67_ sync_second _03_ VSS VSS VDD VDD _32_ sky130_fd_sc_hd__nand2_1
X_68_ _19_ sync_second _24_ _32_ VSS VSS VDD VDD _15_ sky130_fd_sc_hd__o22ai_1
X_69_ count_2_ _04_ sync_second VSS VSS VDD VDD _33_ sky130_fd_sc_hd__mux2i_1
X_70_ _25_ _33_ VSS VSS VDD VDD _16_ sky130_fd_sc_hd__nand2_1
X_71_ count_1_ VSS VSS VDD VDD _34_ sky130_fd_sc_hd__inv_1
X_72_ _07_ _34_ _28_ VSS VSS VDD VDD _17_ sky130_fd_sc_hd__mux2i_1
X_73_ count_5_ _35_ VSS VSS VDD VDD _00_ _01_ sky130_fd_sc_hd__ha_1
X_74_ count_4_ _36_ VSS VSS VDD VDD _35_ _02_ sky130_fd_sc_hd__ha_1
X_75_ count_3_ _37_ VSS VSS VDD VDD _36_ _03_ sky130_fd_sc_hd__ha_1
X_76_ count_2_ _38_ VSS VSS VDD VDD _37_ _04_ sky130_fd_sc_hd__ha_1
X_77_ _05_ count_1_ VSS VSS VDD VDD _06_ _07_ sky130_fd_sc_hd__ha_1
X_78_ count_0_ count_1_ VSS VSS VDD VDD _38_ _39_ sky130_fd_sc_hd__ha_1
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
Xbias_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _08_ net7 VSS VSS VDD VDD bias_q sky130_fd_sc_hd__dfrtp_1
Xclock_and clk run_latched VSS VSS VDD VDD clk_gated sky130_fd_sc_hd__and2_1
Xcount_0___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _12_ net7 VSS VSS VDD VDD count_0_ sky130_fd_sc_hd__dfrtp_1
Xcount_1___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _17_ net7 VSS VSS VDD VDD count_1_ sky130_fd_sc_hd__dfrtp_1
Xcount_2___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _16_ net7 VSS VSS VDD VDD count_2_ sky130_fd_sc_hd__dfrtp_1
Xcount_3___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _15_ net7 VSS VSS VDD VDD count_3_ sky130_fd_sc_hd__dfrtp_1
Xcount_4___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _14_ net7 VSS VSS VDD VDD count_4_ sky130_fd_sc_hd__dfrtp_1
Xcount_5___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _13_ net7 VSS VSS VDD VDD count_5_ sky130_fd_sc_hd__dfrtp_1
Xcount_6___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _11_ net7 VSS VSS VDD VDD count_6_ sky130_fd_sc_hd__dfrtp_1
Xlatch_gate clk net7 VSS VSS VDD VDD latch_gate_n sky130_fd_sc_hd__or2b_1
Xpre_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _09_ net7 VSS VSS VDD VDD pre_q sky130_fd_sc_hd__dfrtp_1
Xready_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _10_ net7 VSS VSS VDD VDD ready_q sky130_fd_sc_hd__dfrtp_1
Xrun_latch net7 latch_gate_n net7 VSS VSS VDD VDD run_latched sky130_fd_sc_hd__dlrtn_1
Xsync_first__DFF_PN0_ clknet_1_0__leaf_clk_gated net net7 VSS VSS VDD VDD sync_first sky130_fd_sc_hd__dfrtp_1
Xsync_second__DFF_PN0_ clknet_1_0__leaf_clk_gated net8 net7 VSS VSS VDD VDD sync_second sky130_fd_sc_hd__dfrtp_1
Xsync_first__DFF_PN0__1 VSS VSS VDD VDD net _unconnected_0 sky130_fd_sc_hd__conb_1
XTAP_TAPCELL_ROW_0_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_0_2 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_1_3 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_4 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_5 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_3_6 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_7 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_8 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_5_9 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_10 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_11 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_7_12 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_13 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_14 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_9_15 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_16 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_17 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_11_18 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_19 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_20 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_13_21 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_22 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_23 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_15_24 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_25 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_26 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_27 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_28 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_29 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
Xinput3 rst_n VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput4 net3 VSS VSS VDD VDD bias_en sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput5 net4 VSS VSS VDD VDD pre_n sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput6 net5 VSS VSS VDD VDD ready sky130_fd_sc_hd__clkdlybuf4s25_1
Xclkbuf_0_clk_gated clk_gated VSS VSS VDD VDD clknet_0_clk_gated sky130_fd_sc_hd__clkbuf_8
Xplace8 run VSS VSS VDD VDD net7 sky130_fd_sc_hd__buf_2
Xclkbuf_1_0__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_0__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_1__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_1__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkload0 clknet_1_1__leaf_clk_gated VSS VSS VDD VDD _unconnected_1 sky130_fd_sc_hd__clkinv_1
Xhold9 sync_first VSS VSS VDD VDD net8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xhold10 ready_q VSS VSS VDD VDD net9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xhold11 bias_q VSS VSS VDD VDD net10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xhold12 pre_q VSS VSS VDD VDD net11 sky130_fd_sc_hd__clkdlybuf4s50_1
.ends
