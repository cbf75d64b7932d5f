bias amplifier loop gain, broken at both amplifier inputs

vsupply vdd 0 {vdd}
xbias vdd 0 vdd ivco idiv iconv icp iamp vpre amp_inp amp_inn branch_a branch_b bias_open

* representative loads: a diode and the gate of the block's own mirror
xvco_diode ivco ivco 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xvco_mirror 0 ivco 0 0 sg13_lv_nmos w=200u l=1u ng=1 m=1
xdiv_diode idiv idiv 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xdiv_mirror 0 idiv 0 0 sg13_lv_nmos w=130u l=1u ng=1 m=1
xconv_diode iconv iconv 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 m=1
xconv_mirror 0 iconv 0 0 sg13_lv_nmos w=15u l=1u ng=1 m=1
xcp_diode icp icp 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xcp_mirror 0 icp 0 0 sg13_lv_nmos w=100u l=1u ng=1 m=1
xamp_diode iamp iamp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xamp_mirror 0 iamp 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xfilter vpre 0 cap_cmim w=228u l=228u m=1

* dc closes the loop through the inductors; ac drives the + input alone and
* holds the - input, so v(branch_b) - v(branch_a) is the returned signal
lbreak_p branch_b amp_inp 1g
cinject amp_inp inject 1
vinject inject 0 dc 0 ac 1
lbreak_n branch_a amp_inn 1g
chold amp_inn 0 1

.control
ac dec 40 1k 10g
let loop = -(v(branch_b) - v(branch_a)) / v(amp_inp)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata bias_loop.txt loop_mag loop_phase
.endc

.end
