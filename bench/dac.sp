pll_dac static transfer, output impedance and code-step glitch
.include ../spice/pll_dac.spice
.include dac_code.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}

* reference current from a poly resistor, about 10 uA at tt
xrref vdd nref 0 sky130_fd_pr__res_high_po w=0.35 l=94
xmnref nref nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnib ibm nref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBPC is not used inside the block, so it is only tied off
vbpc vbpc 0 {vdd/4}

* code levels through standard-cell buffers, stepping 511 -> 512 at 1 ns
vc9 in9 0 dc 0 pulse(0 {vdd} 1n 50p 50p 10n 40n)
vc8 in8 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc7 in7 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc6 in6 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc5 in5 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc4 in4 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc3 in3 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc2 in2 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc1 in1 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
vc0 in0 0 dc 0 pulse({vdd} 0 1n 50p 50p 10n 40n)
xb9 in9 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_1
xb8 in8 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_1
xb7 in7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xb6 in6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xb5 in5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xb4 in4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xb3 in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb2 in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb1 in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb0 in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

vmib ib ibm 0
xdcode vdd 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 dac_code
xdut vdd 0 u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+ b4 b3 b2 b1 b0 ib vbpc iout pll_dac

* ring supply held by a meter source
vout iout 0 dc 1.0

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let ibref = -i(vdd)
let vsd_unit = v(vdd) - v(xdut.src_u16)
let vsd_lsb = v(vdd) - v(xdut.src0)
let ib_ua = i(vmib)*1e6
set ibref = "$&ib_ua"
print ib_ua vsd_unit vsd_lsb v(ib) v(xdut.vcas) v(xdut.com_u16)

* codes in pairs after the two end points
set n = 0
foreach code 0 1023 0 1 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 256 287 288 319 320 351 352 383 384 415 416 447 448 479 480 511 512 543 544 575 576 607 608 639 640 671 672 703 704 735 736 767 768 799 800 831 832 863 864 895 896 927 928 959 960 991 992
  let c = $code
  let b9 = $vsup*(floor(c/512) - 2*floor(c/1024))
  let b8 = $vsup*(floor(c/256) - 2*floor(c/512))
  let b7 = $vsup*(floor(c/128) - 2*floor(c/256))
  let b6 = $vsup*(floor(c/64) - 2*floor(c/128))
  let b5 = $vsup*(floor(c/32) - 2*floor(c/64))
  let b4 = $vsup*(floor(c/16) - 2*floor(c/32))
  let b3 = $vsup*(floor(c/8) - 2*floor(c/16))
  let b2 = $vsup*(floor(c/4) - 2*floor(c/8))
  let b1 = $vsup*(floor(c/2) - 2*floor(c/4))
  let b0 = $vsup*(c - 2*floor(c/2))
  alter vc9 dc = $&b9
  alter vc8 dc = $&b8
  alter vc7 dc = $&b7
  alter vc6 dc = $&b6
  alter vc5 dc = $&b5
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  op
  let iout = i(vout)
  let nn = $n + 1
  set n = "$&nn"
  if nn = 1
    set izero = "$&iout"
  end
  if nn = 2
    set ifull = "$&iout"
    let lsb = (iout - $izero)/1023
    set ilsb = "$&lsb"
    set dworst = 0
    set dnl512 = 0
  end
  if nn > 2
    if nn - 2*floor(nn/2) = 1
      set ilow = "$&iout"
    else
      let dnl = (iout - $ilow)/$ilsb - 1
      if abs(dnl) > abs($dworst)
        set dworst = "$&dnl"
      end
      if c = 512
        set dnl512 = "$&dnl"
      end
    end
  end
end

let i_lsb_na = $ilsb*1e9
let i_zero_na = $izero*1e9
let i_fs_ua = $ifull*1e6
let fs_per_ib = i_fs_ua/$ibref
let dnl_worst_lsb = $dworst
let dnl_512_lsb = $dnl512
print i_lsb_na i_zero_na i_fs_ua fs_per_ib dnl_worst_lsb dnl_512_lsb

* output impedance at full scale
alter vc9 dc = $vsup
alter vc8 dc = $vsup
alter vc7 dc = $vsup
alter vc6 dc = $vsup
alter vc5 dc = $vsup
alter vc4 dc = $vsup
alter vc3 dc = $vsup
alter vc2 dc = $vsup
alter vc1 dc = $vsup
alter vc0 dc = $vsup
alter vout dc = 0.8
op
let i08 = i(vout)
set ilow = "$&i08"
alter vout dc = 1.25
op
let i_fs_0v8_ua = $ilow*1e6
let i_fs_1v25_ua = i(vout)*1e6
let rout_mohm = 0.45/(i_fs_0v8_ua - i_fs_1v25_ua)
print v(xdut.com_u16) v(xdut.src_u16) v(xdut.vcas)
print i_fs_0v8_ua i_fs_1v25_ua rout_mohm

* code step 511 -> 512 at 1 ns, since the operating point leaves nothing to settle before it
* gear for the step, because trapezoidal integration rings in the kit's internal device nodes and
* holds the output current one to two lsbs off in alternate time steps to the end of the run
alter vout dc = 1.0
alter vc9 dc = 0
option method=gear
tran 10p 10.5n
meas tran ifinal avg i(vout) from=9.5n to=10.5n
let ierr = i(vout) - ifinal
let ierr_abs = abs(ierr)
meas tran qglitch integ ierr from=1n to=10.5n
meas tran tsettle when ierr_abs=$ilsb/2 fall=last
let glitch_fc = qglitch*1e15
let settle_ns = tsettle*1e9 - 1
print glitch_fc settle_ns
.endc
.end
