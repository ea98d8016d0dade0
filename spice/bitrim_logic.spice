.subckt bitrim_logic clk rst_n bit vddd vss code=128 trim=0 gain=0 fine=0 final=-1 change=1

* INPUT LEVELS
* The trim and gain are folded to their 5-bit and 7-bit two's complement words before the bits are taken.
.param trim_word = {trim - 32*floor(trim/32)}
.param gain_word = {gain - 128*floor(gain/128)}
* A step bench sets final, and the code bits change to it at the time change.
.param later = {final < 0 ? code : final}
bcode7 code7 vss v=v(vddd, vss) * (time < change ? {floor(code/128) - 2*floor(code/256)} : {floor(later/128) - 2*floor(later/256)})
bcode6 code6 vss v=v(vddd, vss) * (time < change ? {floor(code/64) - 2*floor(code/128)} : {floor(later/64) - 2*floor(later/128)})
bcode5 code5 vss v=v(vddd, vss) * (time < change ? {floor(code/32) - 2*floor(code/64)} : {floor(later/32) - 2*floor(later/64)})
bcode4 code4 vss v=v(vddd, vss) * (time < change ? {floor(code/16) - 2*floor(code/32)} : {floor(later/16) - 2*floor(later/32)})
bcode3 code3 vss v=v(vddd, vss) * (time < change ? {floor(code/8) - 2*floor(code/16)} : {floor(later/8) - 2*floor(later/16)})
bcode2 code2 vss v=v(vddd, vss) * (time < change ? {floor(code/4) - 2*floor(code/8)} : {floor(later/4) - 2*floor(later/8)})
bcode1 code1 vss v=v(vddd, vss) * (time < change ? {floor(code/2) - 2*floor(code/4)} : {floor(later/2) - 2*floor(later/4)})
bcode0 code0 vss v=v(vddd, vss) * (time < change ? {code - 2*floor(code/2)} : {later - 2*floor(later/2)})
etrim4 trim4 vss vddd vss {floor(trim_word/16) - 2*floor(trim_word/32)}
etrim3 trim3 vss vddd vss {floor(trim_word/8) - 2*floor(trim_word/16)}
etrim2 trim2 vss vddd vss {floor(trim_word/4) - 2*floor(trim_word/8)}
etrim1 trim1 vss vddd vss {floor(trim_word/2) - 2*floor(trim_word/4)}
etrim0 trim0 vss vddd vss {trim_word - 2*floor(trim_word/2)}
egain6 gain6 vss vddd vss {floor(gain_word/64) - 2*floor(gain_word/128)}
egain5 gain5 vss vddd vss {floor(gain_word/32) - 2*floor(gain_word/64)}
egain4 gain4 vss vddd vss {floor(gain_word/16) - 2*floor(gain_word/32)}
egain3 gain3 vss vddd vss {floor(gain_word/8) - 2*floor(gain_word/16)}
egain2 gain2 vss vddd vss {floor(gain_word/4) - 2*floor(gain_word/8)}
egain1 gain1 vss vddd vss {floor(gain_word/2) - 2*floor(gain_word/4)}
egain0 gain0 vss vddd vss {gain_word - 2*floor(gain_word/2)}
efine3 fine3 vss vddd vss {floor(fine/8) - 2*floor(fine/16)}
efine2 fine2 vss vddd vss {floor(fine/4) - 2*floor(fine/8)}
efine1 fine1 vss vddd vss {floor(fine/2) - 2*floor(fine/4)}
efine0 fine0 vss vddd vss {fine - 2*floor(fine/2)}

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(gain6 vss) %vd(gain5 vss) %vd(gain4 vss) %vd(gain3 vss) %vd(gain2 vss) %vd(gain1 vss) %vd(gain0 vss)
+ %vd(fine3 vss) %vd(fine2 vss) %vd(fine1 vss) %vd(fine0 vss)]
+ [dclk drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dgain6 dgain5 dgain4 dgain3 dgain2 dgain1 dgain0
+ dfine3 dfine2 dfine1 dfine0] logic_in

* MODULATOR
* The input vector runs from bit 25 (clk) down to bit 0 (fine[0]) of the wrapper.
amodulator [dclk drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dgain6 dgain5 dgain4 dgain3 dgain2 dgain1 dgain0
+ dfine3 dfine2 dfine1 dfine0] [dbit] modulator

* OUTPUT BRIDGE
aoutput [dbit] [bit] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* Use one instance per deck. The Verilator shim keeps its port state in static
* storage of the shared library, and a second instance crashes ngspice.
.model modulator d_cosim simulation="$ROOT/build/cosim/bitrim_modulator_cosim.so"
.ends
