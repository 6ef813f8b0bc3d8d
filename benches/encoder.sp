encoder block at 10 GSa/s, all 64 codes
.include ../spice/encoder.sp
.option warn=1 maxwarns=50
* the PDK's MOS models report their SOA limits only with this switch
.param SWSOA=1

Vcc vcc 0 {vdd}

* CML tail bias, one 100 uA unit as in the bias cell
Ibias vcc vbn 100u
XMbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u
.nodeset v(vbn)=1.06

* L2 level from a follower like the input flop's own
Xreplica vcc vcc l2high l2spare vbn vcc 0 ef_pair

* code bits, one code every 100 ps from 1 ns on, 20 ps edges
* Each column select follows a de Bruijn order, so every sel transition occurs three or four times.
Vbit5 bit5 0 pwl(0 0 1390p 0 1410p 1 1490p 1 1510p 0 1590p 0 1610p 1 1690p 1 1710p 0 1890p 0 1910p 1
+ 1990p 1 2010p 0 2090p 0 2110p 1 2590p 1 2610p 0 2990p 0 3010p 1 3090p 1 3110p 0 3190p 0 3210p 1
+ 3290p 1 3310p 0 3490p 0 3510p 1 3590p 1 3610p 0 3690p 0 3710p 1 4190p 1 4210p 0 4590p 0 4610p 1
+ 4690p 1 4710p 0 4790p 0 4810p 1 4890p 1 4910p 0 5090p 0 5110p 1 5190p 1 5210p 0 5290p 0 5310p 1
+ 5790p 1 5810p 0 6190p 0 6210p 1 6290p 1 6310p 0 6390p 0 6410p 1 6490p 1 6510p 0 6690p 0 6710p 1
+ 6790p 1 6810p 0 6890p 0 6910p 1)
Vbit4 bit4 0 pwl(0 0 1190p 0 1210p 1 1290p 1 1310p 0 1590p 0 1610p 1 1890p 1 1910p 0 1990p 0 2010p 1
+ 2190p 1 2210p 0 2390p 0 2410p 1 2590p 1 2610p 0 2790p 0 2810p 1 2890p 1 2910p 0 3190p 0 3210p 1
+ 3490p 1 3510p 0 3590p 0 3610p 1 3790p 1 3810p 0 3990p 0 4010p 1 4190p 1 4210p 0 4390p 0 4410p 1
+ 4490p 1 4510p 0 4790p 0 4810p 1 5090p 1 5110p 0 5190p 0 5210p 1 5390p 1 5410p 0 5590p 0 5610p 1
+ 5790p 1 5810p 0 5990p 0 6010p 1 6090p 1 6110p 0 6390p 0 6410p 1 6690p 1 6710p 0 6790p 0 6810p 1
+ 6990p 1 7010p 0 7190p 0 7210p 1)
Vbit3 bit3 0 pwl(0 1 1290p 1 1310p 0 1390p 0 1410p 1 1490p 1 1510p 0 1590p 0 1610p 1 1790p 1 1810p 0
+ 1890p 0 1910p 1 1990p 1 2010p 0 2090p 0 2110p 1 2190p 1 2210p 0 2590p 0 2610p 1 2690p 1 2710p 0
+ 2790p 0 2810p 1 2890p 1 2910p 0 2990p 0 3010p 1 3290p 1 3310p 0 3590p 0 3610p 1 3690p 1 3710p 0
+ 3890p 0 3910p 1 3990p 1 4010p 0 4090p 0 4110p 1 4190p 1 4210p 0 4490p 0 4510p 1 4590p 1 4610p 0
+ 4690p 0 4710p 1 4790p 1 4810p 0 4990p 0 5010p 1 5090p 1 5110p 0 5190p 0 5210p 1 5290p 1 5310p 0
+ 5390p 0 5410p 1 5790p 1 5810p 0 5890p 0 5910p 1 5990p 1 6010p 0 6090p 0 6110p 1 6190p 1 6210p 0
+ 6490p 0 6510p 1 6790p 1 6810p 0 6890p 0 6910p 1 7090p 1 7110p 0 7190p 0 7210p 1 7290p 1 7310p 0)
Vbit2 bit2 0 pwl(0 1 1090p 1 1110p 0 1190p 0 1210p 1 1490p 1 1510p 0 1590p 0 1610p 1 1690p 1 1710p 0
+ 1790p 0 1810p 1 1890p 1 1910p 0 2190p 0 2210p 1 2290p 1 2310p 0 2390p 0 2410p 1 2490p 1 2510p 0
+ 2690p 0 2710p 1 2790p 1 2810p 0 3090p 0 3110p 1 3190p 1 3210p 0 3290p 0 3310p 1 3390p 1 3410p 0
+ 3490p 0 3510p 1 3790p 1 3810p 0 3890p 0 3910p 1 3990p 1 4010p 0 4090p 0 4110p 1 4290p 1 4310p 0
+ 4390p 0 4410p 1 4690p 1 4710p 0 4790p 0 4810p 1 4890p 1 4910p 0 4990p 0 5010p 1 5090p 1 5110p 0
+ 5390p 0 5410p 1 5490p 1 5510p 0 5590p 0 5610p 1 5690p 1 5710p 0 5890p 0 5910p 1 5990p 1 6010p 0
+ 6290p 0 6310p 1 6390p 1 6410p 0 6490p 0 6510p 1 6590p 1 6610p 0 6690p 0 6710p 1 6990p 1 7010p 0
+ 7090p 0 7110p 1 7190p 1 7210p 0 7290p 0 7310p 1)
Vbit1 bit1 0 pwl(0 1 1290p 1 1310p 0 1390p 0 1410p 1 1490p 1 1510p 0 1590p 0 1610p 1 1790p 1 1810p 0
+ 1890p 0 1910p 1 1990p 1 2010p 0 2090p 0 2110p 1 2190p 1 2210p 0 2590p 0 2610p 1 2890p 1 2910p 0
+ 2990p 0 3010p 1 3090p 1 3110p 0 3190p 0 3210p 1 3390p 1 3410p 0 3490p 0 3510p 1 3590p 1 3610p 0
+ 3690p 0 3710p 1 3790p 1 3810p 0 4190p 0 4210p 1 4490p 1 4510p 0 4590p 0 4610p 1 4690p 1 4710p 0
+ 4790p 0 4810p 1 4990p 1 5010p 0 5090p 0 5110p 1 5190p 1 5210p 0 5290p 0 5310p 1 5390p 1 5410p 0
+ 5790p 0 5810p 1 6090p 1 6110p 0 6190p 0 6210p 1 6290p 1 6310p 0 6390p 0 6410p 1 6590p 1 6610p 0
+ 6690p 0 6710p 1 6790p 1 6810p 0 6890p 0 6910p 1 6990p 1 7010p 0)
Vbit0 bit0 0 pwl(0 1 1090p 1 1110p 0 1190p 0 1210p 1 1490p 1 1510p 0 1590p 0 1610p 1 1690p 1 1710p 0
+ 1790p 0 1810p 1 1890p 1 1910p 0 2190p 0 2210p 1 2290p 1 2310p 0 2390p 0 2410p 1 2490p 1 2510p 0
+ 2590p 0 2610p 1 2690p 1 2710p 0 2790p 0 2810p 1 3090p 1 3110p 0 3190p 0 3210p 1 3290p 1 3310p 0
+ 3390p 0 3410p 1 3490p 1 3510p 0 3790p 0 3810p 1 3890p 1 3910p 0 3990p 0 4010p 1 4090p 1 4110p 0
+ 4190p 0 4210p 1 4290p 1 4310p 0 4390p 0 4410p 1 4690p 1 4710p 0 4790p 0 4810p 1 4890p 1 4910p 0
+ 4990p 0 5010p 1 5090p 1 5110p 0 5390p 0 5410p 1 5490p 1 5510p 0 5590p 0 5610p 1 5690p 1 5710p 0
+ 5790p 0 5810p 1 5890p 1 5910p 0 5990p 0 6010p 1 6290p 1 6310p 0 6390p 0 6410p 1 6490p 1 6510p 0
+ 6590p 0 6610p 1 6690p 1 6710p 0 6990p 0 7010p 1 7090p 1 7110p 0 7190p 0 7210p 1 7290p 1 7310p 0)

* d5 at L1 through 100 ohm, d4 to d0 at L2 through 50 ohm
Bd5p s5p 0 V = {vdd} - 0.27 * (1 - v(bit5))
Bd5n s5n 0 V = {vdd} - 0.27 * v(bit5)
R5p s5p d5p 100
R5n s5n d5n 100
Bd4p s4p 0 V = v(l2high) - 0.27 * (1 - v(bit4))
Bd4n s4n 0 V = v(l2high) - 0.27 * v(bit4)
R4p s4p d4p 50
R4n s4n d4n 50
Bd3p s3p 0 V = v(l2high) - 0.27 * (1 - v(bit3))
Bd3n s3n 0 V = v(l2high) - 0.27 * v(bit3)
R3p s3p d3p 50
R3n s3n d3n 50
Bd2p s2p 0 V = v(l2high) - 0.27 * (1 - v(bit2))
Bd2n s2n 0 V = v(l2high) - 0.27 * v(bit2)
R2p s2p d2p 50
R2n s2n d2n 50
Bd1p s1p 0 V = v(l2high) - 0.27 * (1 - v(bit1))
Bd1n s1n 0 V = v(l2high) - 0.27 * v(bit1)
R1p s1p d1p 50
R1n s1n d1n 50
Bd0p s0p 0 V = v(l2high) - 0.27 * (1 - v(bit0))
Bd0n s0n 0 V = v(l2high) - 0.27 * v(bit0)
R0p s0p d0p 50
R0n s0n d0n 50

Xencoder d5p d5n d4p d4n d3p d3n d2p d2n d1p d1n d0p d0n
+ y00p y00n y01p y01n y02p y02n y03p y03n
+ y10p y10n y11p y11n y12p y12n y13p y13n
+ y20p y20n y21p y21n y22p y22n y23p y23n
+ y30p y30n y31p y31n y32p y32n y33p y33n
+ c0p c0n c1p c1n c2p c2n vbn vcc 0 encoder

* retiming masters as loads
* They are held transparent, where the data pair conducts and loads the encoder most.
Bckp sckp 0 V = v(l2high)
Bckn sckn 0 V = v(l2high) - 0.27
Rckp sckp ckp 50
Rckn sckn ckn 50
Xload_y00 y00p y00n ckp ckn qy00p qy00n vbn vcc 0 cml_latch
Xload_y01 y01p y01n ckp ckn qy01p qy01n vbn vcc 0 cml_latch
Xload_y02 y02p y02n ckp ckn qy02p qy02n vbn vcc 0 cml_latch
Xload_y03 y03p y03n ckp ckn qy03p qy03n vbn vcc 0 cml_latch
Xload_y10 y10p y10n ckp ckn qy10p qy10n vbn vcc 0 cml_latch
Xload_y11 y11p y11n ckp ckn qy11p qy11n vbn vcc 0 cml_latch
Xload_y12 y12p y12n ckp ckn qy12p qy12n vbn vcc 0 cml_latch
Xload_y13 y13p y13n ckp ckn qy13p qy13n vbn vcc 0 cml_latch
Xload_y20 y20p y20n ckp ckn qy20p qy20n vbn vcc 0 cml_latch
Xload_y21 y21p y21n ckp ckn qy21p qy21n vbn vcc 0 cml_latch
Xload_y22 y22p y22n ckp ckn qy22p qy22n vbn vcc 0 cml_latch
Xload_y23 y23p y23n ckp ckn qy23p qy23n vbn vcc 0 cml_latch
Xload_y30 y30p y30n ckp ckn qy30p qy30n vbn vcc 0 cml_latch
Xload_y31 y31p y31n ckp ckn qy31p qy31n vbn vcc 0 cml_latch
Xload_y32 y32p y32n ckp ckn qy32p qy32n vbn vcc 0 cml_latch
Xload_y33 y33p y33n ckp ckn qy33p qy33n vbn vcc 0 cml_latch
Xload_c0 c0p c0n ckp ckn qc0p qc0n vbn vcc 0 cml_latch
Xload_c1 c1p c1n ckp ckn qc1p qc1n vbn vcc 0 cml_latch
Xload_c2 c2p c2n ckp ckn qc2p qc2n vbn vcc 0 cml_latch

.control
save v(y00p) v(y00n) v(y01p) v(y01n) v(y02p) v(y02n) v(y03p) v(y03n)
save v(y10p) v(y10n) v(y11p) v(y11n) v(y12p) v(y12n) v(y13p) v(y13n)
save v(y20p) v(y20n) v(y21p) v(y21n) v(y22p) v(y22n) v(y23p) v(y23n)
save v(y30p) v(y30n) v(y31p) v(y31n) v(y32p) v(y32n) v(y33p) v(y33n)
save v(c0p) v(c0n) v(c1p) v(c1n) v(c2p) v(c2n)
save v(xencoder.xt1.tail) v(xencoder.xt2.tail) v(xencoder.xt3.tail) v(xencoder.xtie.tail)
save v(xencoder.xmux00.tail) v(xencoder.xmux01.tail) v(xencoder.xmux02.tail) v(xencoder.xmux03.tail)
save v(xencoder.xmux10.tail) v(xencoder.xmux11.tail) v(xencoder.xmux12.tail) v(xencoder.xmux13.tail)
save v(xencoder.xmux20.tail) v(xencoder.xmux21.tail) v(xencoder.xmux22.tail) v(xencoder.xmux23.tail)
save v(xencoder.xmux30.tail) v(xencoder.xmux31.tail) v(xencoder.xmux32.tail) v(xencoder.xmux33.tail)
tran 1p 7.5n
linearize

* code sequence, as in the bit sources
compose codes values 15 10 31 5 47 0 63 26 21 42 16 58 37 32 53 48 11 6 27 1 43 12 59 22 17 38 28
+ 54 33 44 49 60 7 2 23 13 39 8 55 18 29 34 24 50 45 40 61 56 3 14 19 9 35 4 51 30 25 46 20 62 41
+ 36 57 52

* expected outputs, hi_k = t_k and lo_k = t_(k+1)
let sel = floor(codes / 16)
let hi0 = sel ge 0
let lo0 = sel ge 1
let hi1 = lo0
let lo1 = sel ge 2
let hi2 = lo1
let lo2 = sel ge 3
let hi3 = lo2
let lo3 = sel ge 4
let bit0 = codes - 2 * floor(codes / 2)
let bit1 = floor(codes / 2) - 2 * floor(codes / 4)
let bit2 = floor(codes / 4) - 2 * floor(codes / 8)
let bit3 = floor(codes / 8) - 2 * floor(codes / 16)

* checks on the 1 ps grid, index = time in ps
* The window is the middle 40% of each sample moved on by the encoder's 20 ps delay at tt,
* so 1050 to 1090 ps for the code that arrives at 1000 ps. The next code arrives at 1100 ps
* and the fastest path (a select) answers within 10 ps, so a later window would read it.
* The delay is the last point on the wrong side after each code change.
* Tail drains are read from 0.9 ns on, past the start-up.
* A transient that stops early leaves every figure unprinted, so the row fails.
if length(time) ge 7501
  let encoder_errors = 0
  let encoder_delay_ps = 0
  let window_min_mv = 1000
  let step = vector(100)
  foreach k 0 1 2 3
    foreach b 0 1 2 3
      let expected = bit{$b} * hi{$k} + (1 - bit{$b}) * lo{$k}
      let dv = v(y{$k}{$b}p) - v(y{$k}{$b}n)
      let n = 0
      while n < 64
        let sign = 2 * expected[n] - 1
        let first = 1000 + 100 * n
        let window = sign * dv[first + 50, first + 90]
        if vecmin(window) le 0
          let encoder_errors = encoder_errors + 1
        end
        if 1000 * vecmin(window) lt window_min_mv
          let window_min_mv = 1000 * vecmin(window)
        end
        if n gt 0
          let wrong = (sign * dv[first, first + 99] le 0) * (step + 1)
          if vecmax(wrong) gt encoder_delay_ps
            let encoder_delay_ps = vecmax(wrong)
          end
        end
        let n = n + 1
      end
    end
  end
  foreach k 0 1 2
    let expected = lo{$k}
    let dv = v(c{$k}p) - v(c{$k}n)
    let n = 0
    while n < 64
      let sign = 2 * expected[n] - 1
      let first = 1000 + 100 * n
      let window = sign * dv[first + 50, first + 90]
      if vecmin(window) le 0
        let encoder_errors = encoder_errors + 1
      end
      if 1000 * vecmin(window) lt window_min_mv
        let window_min_mv = 1000 * vecmin(window)
      end
      if n gt 0
        let wrong = (sign * dv[first, first + 99] le 0) * (step + 1)
        if vecmax(wrong) gt encoder_delay_ps
          let encoder_delay_ps = vecmax(wrong)
        end
      end
      let n = n + 1
    end
  end

  let tail_drain_min_v = 10
  foreach gate t1 t2 t3 tie
    let low = vecmin(v(xencoder.x{$gate}.tail)[900,7500])
    if low lt tail_drain_min_v
      let tail_drain_min_v = low
    end
  end
  foreach k 0 1 2 3
    foreach b 0 1 2 3
      let low = vecmin(v(xencoder.xmux{$k}{$b}.tail)[900,7500])
      if low lt tail_drain_min_v
        let tail_drain_min_v = low
      end
    end
  end

  print encoder_errors
  print encoder_delay_ps
  print window_min_mv
  print tail_drain_min_v
end
.endc
.end
