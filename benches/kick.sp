* kick: the outputs' move at each cal_en edge, with the calibration path working between them.
* The analog cells as the top level wires them (gannet_analog: core, start-up, cbias, supply
* monitor, trim, mirror bank, rcal, preamp, latch, with the top level's wire estimates) at a held
* code, 16: its bits through 1 kOhm. en high through 1 kOhm from the start, at full supply. cal_en, a logic
* level through 1 kOhm with 10 ns edges, rises at tce1 and falls at tce0, as at the start and the
* end of a re-calibration on wake; between them the latch is strobed at fclk (the high phase of a
* clock cycle, as the logic's clock gate gives it), 14 times, the first 8 us (4 cycles, the logic's
* wait before its first decision) after cal_en rises, the last 6 us before it falls. Outputs held at 0.6 V with 1 pF.
* Each output's largest move over the 2 us after an edge, against its value 20 ns before it,
* relative; the worst of the six, in % and in LSB at code 16 (1 LSB = 1/(46.5 + code) of the
* current, the trim's step). The output currents are read through the 20 ns filters of
* benches/outfilter.inc, which take out displacement spikes some tens of ps wide at the edges and
* pass any move over 0.1 us whole. The unfiltered peak is printed too.
*   kick_rise_pct, kick_rise_lsb   at cal_en rising (filtered)
*   kick_fall_pct, kick_fall_lsb   at cal_en falling (filtered)
*   kick_peak_pct                  the largest unfiltered move at either edge
* No figure is printed if an output moved more than 0.01 % over the 5 us before cal_en rose (not
* settled from the start).
.include $ROOT/spice/gannet_bias.spice
.param tce1=60u tce0=100u tstop=105u
.param tclk='1/fclk'
.csparam tce1='tce1'
.csparam tce0='tce0'
.csparam tstop='tstop'
.csparam vh='vdd/2'
.csparam hcode=16
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vce ces 0 pwl(0 0 {tce1} 0 {tce1+10n} {vdd} {tce0} {vdd} {tce0+10n} 0)
rce ces cal_en 1k
cce cal_en 0 10f
* strobe: the high phase of 14 clock cycles, from 8 us after cal_en rises
vst sts 0 pulse(0 {vdd} {tce1+8u} 10n 10n {tclk/2-10n} {tclk} 14)
rst sts strobe 1k
cst strobe 0 5f
* code 16
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
vrf vrs 0 {vref}
rrf vrs vref 10k
xan vdd 0 en vref cal_en strobe t0 t1 t2 t3 t4 ok cmp por_n k0 k1 k2 k3 s0 s1 gannet_analog
* cmp, ok and por_n each load a kit cell's input in the logic: a buffer input here
xbc nbc cmp vdd 0 sg13g2_buf_1
xbo nbo ok vdd 0 sg13g2_buf_1
xbp nbp por_n vdd 0 sg13g2_buf_1
ck0 k0 0 1p
ck1 k1 0 1p
ck2 k2 0 1p
ck3 k3 0 1p
cs0 s0 0 1p
cs1 s1 0 1p
vk0 k0 0 0.6
vk1 k1 0 0.6
vk2 k2 0 0.6
vk3 k3 0 0.6
vs0 s0 0 0.6
vs1 s1 0 0.6
.include $ROOT/benches/outfilter.inc
.save v(cal_en) v(cmp) i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1)
.options method=gear reltol=1e-4 chgtol=1e-16
.control
tran 10n $&tstop
* settled before the first edge
let tpre = tce1 - 20n
let tpre5 = tce1 - 5u
let moved = 0
foreach o k0 k1 k2 k3 s0 s1
  meas tran p_$o find i(v$o) at=$&tpre
  meas tran q_$o find i(v$o) at=$&tpre5
  let m = abs(p_$o/q_$o - 1)
  if m > moved
    let moved = m
  end
end
* the worst move at each edge: 1 rising, 2 falling; filtered (the figure) and unfiltered (peak)
let kick_peak_pct = 0
foreach e 1 2
  if $e = 1
    meas tran te when v(cal_en)=$&vh rise=1
  else
    meas tran te when v(cal_en)=$&vh fall=1
  end
  let tkb = te - 20n
  let tka = te + 2u
  let worst = 0
  foreach o k0 k1 k2 k3 s0 s1
    meas tran kb_$o find i(v$o) at=$&tkb
    meas tran kx_$o max i(v$o) from=$&te to=$&tka
    meas tran kn_$o min i(v$o) from=$&te to=$&tka
    meas tran fb_$o find v(f_$o) at=$&tkb
    meas tran fx_$o max v(f_$o) from=$&te to=$&tka
    meas tran fn_$o min v(f_$o) from=$&te to=$&tka
    let km = 100*abs(kx_$o - kb_$o)/abs(kb_$o)
    let kmn = 100*abs(kn_$o - kb_$o)/abs(kb_$o)
    if kmn > km
      let km = kmn
    end
    if km > kick_peak_pct
      let kick_peak_pct = km
    end
    let km = 100*abs(fx_$o - fb_$o)/abs(fb_$o)
    let kmn = 100*abs(fn_$o - fb_$o)/abs(fb_$o)
    if kmn > km
      let km = kmn
    end
    if km > worst
      let worst = km
    end
  end
  if $e = 1
    let kick_rise_pct = worst
  else
    let kick_fall_pct = worst
  end
end
let kick_rise_lsb = kick_rise_pct*(46.5 + hcode)/100
let kick_fall_lsb = kick_fall_pct*(46.5 + hcode)/100
if moved > 1e-4
  echo "kick: an output moved $&moved (relative) over the 5 us before cal_en rose; no figures"
else
  echo "kick_rise_pct = $&kick_rise_pct"
  echo "kick_rise_lsb = $&kick_rise_lsb"
  echo "kick_fall_pct = $&kick_fall_pct"
  echo "kick_fall_lsb = $&kick_fall_lsb"
  echo "kick_peak_pct = $&kick_peak_pct"
end
.endc
.end
