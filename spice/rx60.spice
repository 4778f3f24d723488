* rx60: 60-GHz half-rf receiver front end
* wire lengths in um from the floor plan

.subckt rx60 rfin lop lon bbip bbin bbqp bbqn en vcc vee

* bias
xref en ib_lna ib_spl ib_rf ib_rf ib_ifi ib_ifi ib_lo vcc vee reference

* rf input
xwire_rf rfin lna_in vee wire len=40
xlna lna_in lna_out ib_lna vcc vee lna
xwire_lna lna_out spl_in vee wire len=60
xspl spl_in spl_p spl_n ib_spl vcc vee splitter
xwire_splp spl_p core_p vee wire len=60
xwire_spln spl_n core_n vee wire len=60

* drawn core
xcore core_p core_n lo_rip lo_rin lo_rqp lo_rqn if_ip if_in if_qp if_qn
+ ppf_ip ppf_in ppf_qp ppf_qn ib_rf vcc vee rx_core

* 30-ghz tanks at the rf mixer outputs, shunt sets the if gain and bandwidth
* shunts 3.75 um wide, since their ratio sets the i/q gain balance
* about 680 ohm, so the rf mixers' lo feedthrough, which reaches several times the
* wanted if at the tank, compresses the if transconductors less
xtank_ip vcc if_ip ind_q12 l=800p f0=30g
xtank_in vcc if_in ind_q12 l=800p f0=30g
xshunt_i if_ip if_in vee rppd w=3.75u l=9.5u m=1 b=0
xtank_qp vcc if_qp ind_q12 l=800p f0=30g
xtank_qn vcc if_qn ind_q12 l=800p f0=30g
xshunt_q if_qp if_qn vee rppd w=3.75u l=9.5u m=1 b=0

* if mixers
xwire_iip if_ip ifm_ip vee wire len=120
xwire_iin if_in ifm_in vee wire len=120
xwire_iqp if_qp ifm_qp vee wire len=120
xwire_iqn if_qn ifm_qn vee wire len=120
xifi ifm_ip ifm_in lo_iip lo_iin bb_ip bb_in ib_ifi en vcc vee if_mixer
xifq ifm_qp ifm_qn lo_iqp lo_iqn bb_qp bb_qn ib_ifi en vcc vee if_mixer
xwire_bip bb_ip bbip vee wire len=40
xwire_bin bb_in bbin vee wire len=40
xwire_bqp bb_qp bbqp vee wire len=40
xwire_bqn bb_qn bbqn vee wire len=40

* lo distribution, i and q routes mirror each other
xlo lop lon lo_p lo_n ib_lo vcc vee lo_buffer
xwire_lrip lo_p lo_rip vee wire len=100
xwire_lrin lo_n lo_rin vee wire len=100
xwire_lrqp lo_p lo_rqp vee wire len=100
xwire_lrqn lo_n lo_rqn vee wire len=100
xwire_liip lo_p lo_iip vee wire len=80
xwire_liin lo_n lo_iin vee wire len=80
xwire_liqp lo_p lo_iqp vee wire len=80
xwire_liqn lo_n lo_iqn vee wire len=80
.ends rx60
