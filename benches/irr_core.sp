rx_core irr: filter image rejection of the drawn core at 60 GHz
.option num_threads=1

vcc vcc 0 {vdd}

* splitter outputs as seen from the core, from .ac runs of the splitter schematic at tt with its
* input on 50 ohm and 100 ua bias: 10.2 + j57.1 ohm per side at 60 GHz (1 a into one output; the
* other output then shows 2.3 ohm, so the sides are taken apart), here 10.2 ohm and 151 pH, and
* open-circuit outputs of 1.435 at 30.1 degrees and 1.770 at -149.6 degrees, whose common-mode
* part (-19.6 dB) the core must not turn into image; an equivalent for 60 GHz only
vdrive_p src_p 0 dc 0 ac 1.435 30.1
vdrive_n src_n 0 dc 0 ac 1.770 -149.6
rsrc_p src_p src_p1 10.2
lsrc_p src_p1 spl_p 151p
rsrc_n src_n src_n1 10.2
lsrc_n src_n1 spl_n 151p
xwire_p spl_p core_p 0 wire len=60
xwire_n spl_n core_n 0 wire len=60

* lo ports at their dc level, the coupling capacitors block it
rlo_ip lo_ip vcc 50
rlo_in lo_in vcc 50
rlo_qp lo_qp vcc 50
rlo_qn lo_qn vcc 50

* reference output for both mixers
ibias vcc ib_rf dc 200u

xcore core_p core_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn
+ ppf_ip ppf_in ppf_qp ppf_qn ib_rf vcc 0 rx_core

* if loads as in the receiver
xtank_ip vcc if_ip ind_q12 l=800p f0=30g
xtank_in vcc if_in ind_q12 l=800p f0=30g
xshunt_i if_ip if_in 0 rppd w=1u l=3u m=1 b=0
xtank_qp vcc if_qp ind_q12 l=800p f0=30g
xtank_qn vcc if_qn ind_q12 l=800p f0=30g
xshunt_q if_qp if_qn 0 rppd w=1u l=3u m=1 b=0

.control
ac lin 1 60g 60g
let i_in = v(ppf_ip) - v(ppf_in)
let q_in = v(ppf_qp) - v(ppf_qn)
let wanted = sqrt((real(i_in) - imag(q_in))^2 + (imag(i_in) + real(q_in))^2)
let image = sqrt((real(i_in) + imag(q_in))^2 + (imag(i_in) - real(q_in))^2)
let irr_db = db(wanted / image)
print irr_db
.endc
.end
