BITRIM chain reading that stops on a time step too small, ff corner, mismatch sample 3, 1.32 V, 70 C
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.lib cornerHBT.lib hbt_bcs_mismatch
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.option seed=3 method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5
.temp 70
.param vdd=1.32
.param vrail=0.6

* bitrim_retime
.subckt bitrim_retime vddd vss clk d q qb
XM1 clkn clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 clkp clkn vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 clkp clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 master_in_p d vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM6 master_b clkn master_in_p vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM7 master_b clkp master_in_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 master_in_n d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 master master_b vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM10 master master_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM11 master_keep_p master vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM12 master_b clkp master_keep_p vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM13 master_b clkn master_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 master_keep_n master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 slave_in_p master_b vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM16 slave clkp slave_in_p vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM17 slave clkn slave_in_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM18 slave_in_n master_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM19 slave_b slave vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM20 slave_b slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 slave_keep_p slave_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM22 slave clkn slave_keep_p vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM23 slave clkp slave_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM24 slave_keep_n slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM25 q slave_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM26 q slave_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM27 qb slave vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM28 qb slave vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XC1 qb vss cparasitic C=5f
XC2 q vss cparasitic C=2f
XC3 clkn vss cparasitic C=2f
XC4 clkp vss cparasitic C=2f
XC5 slave vss cparasitic C=1f
.ends bitrim_retime

* bitrim_driver
.subckt bitrim_driver vrail vss in out
XM1 out in vrail vrail sg13_lv_pmos w=40u l=0.13u ng=10 m=1
XM2 out in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1
XC1 out vss cparasitic C=5f
.ends bitrim_driver

* bitrim_ladder
.subckt bitrim_ladder in out vss
XR1 in n1 vss rhigh w=0.5e-6 l=20e-6 m=1 b=8
XR2 n1 n2 vss rhigh w=0.5e-6 l=20e-6 m=1 b=26
XR3 n2 n3 vss rhigh w=0.5e-6 l=19.92e-6 m=1 b=71
XR4 n3 out vss rhigh w=0.5e-6 l=20.05e-6 m=1 b=148
XC1A n1 vss cap_cmim w=57.5e-6 l=57.5e-6 m=1
XC1B n1 vss cap_cmim w=57.5e-6 l=57.5e-6 m=1
XC2 n2 vss cap_cmim w=47.4e-6 l=47.4e-6 m=1
XC3 n3 vss cap_cmim w=27.5e-6 l=27.5e-6 m=1
XC4 out vss cap_cmim w=16.1e-6 l=16.1e-6 m=1
XC5 n1 vss cparasitic C=10f
XC6 n2 vss cparasitic C=10f
XC7 n3 vss cparasitic C=10f
XC8 out vss cparasitic C=10f
.ends bitrim_ladder

* bitrim_ota
.subckt bitrim_ota vdda vss vbp inp inn out
XM5 tail vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=4 m=1
XM1 mirror inn tail vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
XM2 stage1 inp tail vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
XR1 mirror diode vss rhigh w=0.5e-6 l=32e-6 m=1 b=7
XM3A diode mirror s3a vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM3B s3a mirror s3b vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM3C s3b mirror s3c vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM3D s3c mirror vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM4A stage1 mirror s4a vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM4B s4a mirror s4b vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM4C s4b mirror s4c vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM4D s4c mirror vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
XM7 out vbp vdda vdda sg13_lv_pmos w=26u l=2u ng=26 m=1
XM6 out stage1 vss vss sg13_lv_nmos w=6.5u l=8u ng=2 m=1
XR2 stage1 zero vss rhigh w=0.5e-6 l=20.85e-6 m=1 b=6
XC1 zero out cap_cmim w=43e-6 l=43e-6 m=1
XC2 out vss cparasitic C=10f
XC3 stage1 vss cparasitic C=5f
XC4 tail vss cparasitic C=5f
XC5 mirror vss cparasitic C=3f
.ends bitrim_ota

* bitrim_bias
.subckt bitrim_bias vdda vss vbp
XM3 vbp vbp vdda vdda sg13_lv_pmos w=3u l=2u ng=3 m=1
XM4 vbn vbp vdda vdda sg13_lv_pmos w=3u l=2u ng=3 m=1
XM1 vbp vbn deg vss sg13_lv_nmos w=8u l=4u ng=8 m=1
XM2 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XR1 deg vss vss rhigh w=0.5e-6 l=20.6e-6 m=1 b=7
XM5 sense vbp vdda vdda sg13_lv_pmos w=1u l=2u ng=1 m=1
XM7 vbn sense vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XM6 sense vss vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1
XC1 sense vss cap_cmim w=12e-6 l=12e-6 m=1
XC2 vbp vss cparasitic C=20f
XC3 vbn vss cparasitic C=5f
XC4 deg vss cparasitic C=5f
.ends bitrim_bias
* BITRIM chain from the modulator to the 20 pF bias line, settled at its code

* BITRIM macro above its leaf cells

.subckt bitrim vdda vddd vss vrail clk bit out
* STREAM PATH
xret vddd vss clk bit q qb bitrim_retime
xdrv vrail vss qb drv bitrim_driver
xlad drv lad vss bitrim_ladder

* BUFFER
xbias vdda vss vbp bitrim_bias
xota vdda vss vbp lad out out bitrim_ota
.ends bitrim
.subckt bitrim_logic clk rst_n bit vddd vss code=128 trim=0 final=-1 change=1

* CODE AND TRIM LEVELS
* The trim is folded to its 5-bit two's complement word before the bits are taken.
.param word = {trim - 32*floor(trim/32)}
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
etrim4 trim4 vss vddd vss {floor(word/16) - 2*floor(word/32)}
etrim3 trim3 vss vddd vss {floor(word/8) - 2*floor(word/16)}
etrim2 trim2 vss vddd vss {floor(word/4) - 2*floor(word/8)}
etrim1 trim1 vss vddd vss {floor(word/2) - 2*floor(word/4)}
etrim0 trim0 vss vddd vss {word - 2*floor(word/2)}

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss)
+ %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)]
+ [dclk drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] logic_in

* MODULATOR
* The input vector runs from bit 14 (clk) down to bit 0 (trim[0]) of the wrapper.
amodulator [dclk drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [dbit] modulator

* OUTPUT BRIDGE
aoutput [dbit] [bit] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* Use one instance per deck. The Verilator shim keeps its port state in static
* storage of the shared library, and a second instance crashes ngspice.
.model modulator d_cosim simulation="$ROOT/build/cosim/bitrim_modulator_cosim.so"
.ends

* Defaults, which a deck overrides after its .include
.param code=128 trim=0 final=-1 change=1 warm=64u
.param eff={min(max(code + trim, 0), 255)}
.param level={vrail * eff / 256}
.csparam rail={vrail}
.csparam warm={warm}
.csparam supply={vdd}
.csparam target={vrail * code / 256}

* The chain benches limit the time step to 20 ns.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrail vrail 0 {vrail}

* CLOCK AND RESET
* Reset is released at 20 ns, ahead of the first rising clock edge at 62.5 ns, so no pulse is lost.
* The driver output follows the falling edges at k 125 ns within about 0.5 ns, so its first
* slot, set by the flip-flop's initial state, is as long as the others.
vclk clk_source 0 pulse(0 {vdd} 62n 1n 1n 61.5n 125n)
rclk clk_source clk 1k
cclk clk 0 10f  ; clock wire from the logic
vrst rst_source 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_source rst_n 1k

* MODULATOR AND MACRO
xlogic clk rst_n bit_source vddd 0 bitrim_logic code={code} trim={trim} final={final} change={change}
rbit bit_source bit 1k
cbit bit 0 10f  ; stream wire from the modulator
xdut vdda vddd 0 vrail clk bit out bitrim
cload out 0 20p

* SETTLED START
* The chain starts where a long run at this code would be at a stream period's end: every period
* ends on a carry, so the flip-flop holds a one (a zero at code 0), and the first node of the
* ladder sits below its mean by the ramp it will climb. With the modulator's accumulator a_k after
* k clocks, that node's ripple follows -(a_k - mean a) and the mean of a over one period is
* (256 - g) / 2, where g = gcd(eff, 256) is the largest power of two dividing eff. Its offset is
* then vrail T / tau1 (128 - eff + g / 2) / 256. Starting at the mean level instead excites the
* ladder's slow mode (20 us at tt, about 29 us at ss_cold) by over a LSB. The ladder's RC moves
* by 0.61 to 1.46 over the corners, so the benches warm up for two stream periods before they
* measure, and tau1 is set near its ss_cold value, where that mode decays slowest.
.param tclk=125n
* tau1: R1 C1 at the first node is 6.0 us at tt, from its 6.2 mV ripple at code 128
.param tau1=8.0u
.param g={eff == 0 ? 256 : (eff - 2*floor(eff/2) > 0 ? 1 : (eff - 4*floor(eff/4) > 0 ? 2 : (eff - 8*floor(eff/8) > 0 ? 4
+ : (eff - 16*floor(eff/16) > 0 ? 8 : (eff - 32*floor(eff/32) > 0 ? 16 : (eff - 64*floor(eff/64) > 0 ? 32
+ : (eff - 128*floor(eff/128) > 0 ? 64 : 128)))))))}
.param n1start={eff == 0 ? level : level - vrail * tclk / tau1 * (128 - eff + g / 2) / 256}
.param qstart={eff == 0 ? 0 : vdd}
.ic v(xdut.xret.master)={qstart} v(xdut.xret.master_b)={vdd - qstart}
+ v(xdut.xret.slave)={qstart} v(xdut.xret.slave_b)={vdd - qstart}
.ic v(xdut.xlad.n1)={n1start} v(xdut.xlad.n2)={level} v(xdut.xlad.n3)={level} v(xdut.lad)={level}
.param vdd=1.32 code=128 trim=0
.temp 70.0

.control
save v(xdut.drv) v(xdut.lad) v(out)
tran 1n 5e-06 0 20n
meas tran drive avg v(xdut.drv) from=1e-06 to=5e-06
meas tran output avg v(out) from=1e-06 to=5e-06
meas tran input avg v(xdut.lad) from=1e-06 to=5e-06
let reading = drive + output - input
print reading
.endc

.end
