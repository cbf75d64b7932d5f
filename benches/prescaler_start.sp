* prescaler release from reset: output half periods after start
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 1n 0 1.2n {vdd})
ren en_source en 50
vstart start_source 0 pwl(0 0 80n 0 80.1n {vdd})
rstart start_source start 50
* tank stand-in: 0.3 V a side at 916 MHz from 100 ohm
vck_p ck_source_p 0 sin({vdd} 0.3 916meg)
vck_n ck_source_n 0 sin({vdd} -0.3 916meg)
rck_p ck_source_p ck_p 100
rck_n ck_source_n ck_n 100
xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
rivco ivco 0 10k
riconv iconv 0 10k
ricp icp 0 10k
riamp iamp 0 10k
xdut vdd 0 ck_p ck_n start idiv out_p out_n prescaler
* next stage
xconv vdd 0 out_p out_n iconv_load clk cml2cmos
rconv iconv_load 0 30k
.tran 5p 110n 0 5p
.control
set num_threads=1
run
let out = v(out_p) - v(out_n)
wrdata prescaler_out.txt out
.endc
.end
