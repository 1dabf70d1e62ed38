* StrongARM comparator with NAND SR latch for the tulvga offset search
.subckt strongarm_comparator inp inn clk en dec vdd vss

* eval = NOR(clk, NOT en)
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnor_na eval_nor clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_nb eval_nor enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_pa nor_stack clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xnor_pb eval_nor enb nor_stack vdd sg13_lv_pmos w=2u l=0.13u

* eval buffer
xevb_n eval_b eval_nor vss vss sg13_lv_nmos w=0.5u l=0.13u
xevb_p eval_b eval_nor vdd vdd sg13_lv_pmos w=1u l=0.13u
xev_n eval eval_b vss vss sg13_lv_nmos w=1u l=0.13u
xev_p eval eval_b vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_eval eval vss 5f

* input pair
xin_p xn inp tail vss sg13_lv_nmos w=4u l=1.8u ng=1 ; 2.1 mV pair sigma
xin_n xp inn tail vss sg13_lv_nmos w=4u l=1.8u ng=1
cwire_inp inp vss 1f
cwire_inn inn vss 1f

* The tail is a weak device, not a switch. Its small current keeps the pair
* near weak inversion, and the high gm/I divides the latch devices' mismatch by
* a larger integration gain. A wide, short tail roughly triples their share of the offset.
xtail tail eval vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1

* cross-coupled inverters
xlat_nn outn outp xn vss sg13_lv_nmos w=4u l=1u ng=1
xlat_np outp outn xp vss sg13_lv_nmos w=4u l=1u ng=1
xlat_pn outn outp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlat_pp outp outn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
cwire_outn outn vss 2f
cwire_outp outp vss 2f

* precharge
xpre_on outn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_op outp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpre_xn xn eval vdd vdd sg13_lv_pmos w=1u l=0.3u ; matched turn-off
xpre_xp xp eval vdd vdd sg13_lv_pmos w=1u l=0.3u

* The tail is precharged to vdd as well. With the pair's sources at vdd the
* input gates stay depleted while idle, which keeps the load on the VGA near 14 fF.
xpre_tail tail eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
xbn1_n setp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn1_p setp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2_n setb setp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn2_p setb setp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp1_n resetp outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1_p resetp outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2_n resetb resetp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2_p resetb resetp vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR latch
xq_na q setb q_stack vss sg13_lv_nmos w=0.5u l=0.13u
xq_nb q_stack qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xq_pa q setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xq_pb q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_na qb resetb qb_stack vss sg13_lv_nmos w=0.5u l=0.13u
xqb_nb qb_stack q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_pa qb resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xqb_pb qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output driver
xdec_n dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdec_p dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends strongarm_comparator
