* codestep: the core, start-up, trim, mirror bank and rcal (the copy always on), the trim code stepped
* as the search steps it: each bit through 1 kOhm with 10 ns edges, like a logic output. Codes
* 8, 24, 8, 15, 16, 15, a phase each: 8 -> 24 and back is the 16-LSB step (bit 4 alone); 15 -> 16
* and back switch all five bits at once, the worst charge injection of the trim (design review
* DR-4, DR-7). Trace: v(ical), what the comparator sees. scripts/codestep.tcl prints
*   settle_us  worst time after a 16-LSB step until v(ical) stays within 0.1 LSB of its final
*   kick_lsb   worst excursion of v(ical) outside [initial, final] after any of the four steps
*   lsb_mv     1 LSB at v(ical), from the 15 <-> 16 steps
.param st1=30u st2=50u st3=70u st4=90u st5=110u stend=130u
.param te=10n
.csparam st1='st1'
.csparam st2='st2'
.csparam st3='st3'
.csparam st4='st4'
.csparam st5='st5'
.csparam stend='stend'
* bits: b4 0 1 0 0 1 0, b3 1 1 1 1 0 1, b2..b0 0 0 0 1 0 1 over the six phases
vb4 b4s 0 pwl(0 0 {st1} 0 {st1+te} {vdd} {st2} {vdd} {st2+te} 0 {st4} 0 {st4+te} {vdd} {st5} {vdd} {st5+te} 0)
vb3 b3s 0 pwl(0 {vdd} {st4} {vdd} {st4+te} 0 {st5} 0 {st5+te} {vdd})
vb2 b2s 0 pwl(0 0 {st3} 0 {st3+te} {vdd} {st4} {vdd} {st4+te} 0 {st5} 0 {st5+te} {vdd})
rb4 b4s t4 1k
rb3 b3s t3 1k
rb2 b2s t2 1k
rb1 b2s t1 1k
rb0 b2s t0 1k
vsup vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xcore vdd 0 en pb nb nc rs inj core
xsu vdd 0 en pb nb inj ok startup
xtrim vdd 0 rs t0 t1 t2 t3 t4 trim
xmir vdd 0 en pb ical s0 s1 k0 k1 k2 k3 mirrors
xrc ical 0 rcal
xwpb pb 0 cparasitic c=250f
xwnb nb 0 cparasitic c=30f
xwical ical 0 cparasitic c=30f
* the preamp's input pair on ical, off here: its gate load; its tail on the bias line pc
xcb vdd 0 nb pc cbias
xpre vdd 0 0 pc ical vref outp outn preamp
vrf vref 0 0.4
vk0 k0 0 0.6
vk1 k1 0 0.6
vk2 k2 0 0.6
vk3 k3 0 0.6
vs0 s0 0 0.6
vs1 s1 0 0.6
.save v(ical)
.control
tran 20n $&stend 0 20n
set wr_singlescale
set wr_vecnames
wrdata codestep.dat v(ical)
setplot new
let idx = 0
let ts1 = $&st1
let ts2 = $&st2
let ts3 = $&st3
let ts4 = $&st4
let ts5 = $&st5
let tsend = $&stend
wrdata steps.dat ts1 ts2 ts3 ts4 ts5 tsend
.endc
.end
