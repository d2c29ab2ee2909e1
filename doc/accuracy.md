# gannet-bias: accuracy budget

The budget of the outputs' accuracy after calibration (the specification's 4 %, stretch 3 %),
redone for the calibration copy that stays on (design review DR-13, design notes 56), beside the
architecture's budget for the switched copy, and the rows that show it with mismatch samples.

The copy is eight core cells (4/10 PMOS, the sources' unit) as four series strings of two, so
it carries two cells' current, 1 uA at tt, into rcal of 161 rhigh units (twice the old 80.5,
0.40 MOhm at tt), and matches like eight cells. A source is two cells of 3.97/10 and the nref
feed two more; the nref diode is two half units, one sink's size in all. The outputs are
3.97/4 of the copy, which centres the search's one-sided quantization error.

## By hand

sigma_u is the relative sigma of one cell's current, sigma_n that of one sink's NMOS stack, both
at slow_cold where gm/I is highest. The sign-off's matching rows give them: a source over a
source is two cells against two, sigma = sigma_u; a sink over a sink is one stack against one,
sigma = sqrt(2) sigma_n. With the architecture's aims, sigma_u = 0.4 % and sigma_n = 0.27 %
(sigma(sink/nref) 0.33 % with two nref units):

| term | switched four-cell copy (architecture) | eight-cell copy, always on | means |
|---|---|---|---|
| quantization (1 LSB = 1.6 % of R0, 2.1 % at code 0) | +-1.05 % | +-1.05 % | outputs 3.97/4 of the copy |
| comparator offset, 3 sigma | 0.6 % | 0.6 % | preamp pair 80/2 each |
| PMOS source against the copy, 3 sigma | 1.2 % (sqrt(1/2 + 1/4) sigma_u = 0.35 %: 1.04 %) | sqrt(1/2 + 1/8) sigma_u = 0.32 %: 0.95 % | eight cells against a source's two |
| NMOS sink against the copy, 3 sigma | 1.5 % (feed 0.28 %, nref 0.33 %: 1.30 %) | feed against copy 0.32 %, sink against nref sqrt(2) sigma_n = 0.38 %: 0.50 %, 1.49 % | two feed cells; nref one sink's size (the feed halved for the quiescent current) |
| rcal mismatch, 3 sigma | 0.45 % | 0.32 % | 161 units, twice the area |
| VDS of the copy (vc 0.4 V) against the outputs (0.6 V) | 0.3 % | 0.3 % or less | a copy string is a 4/20 device |
| injectors (weak: change only; strong: leakage) | 0.2 % | 0.2 % | |
| settling at each decision; sleep entry | 0.3 % | 0.1 % | the copy no longer switches at sleep entry; the kick at cal_en falling is 0.01 to 0.02 LSB (whole bench) |
| systematic + random (RSS) | about 1.9 % + 1.8 %: 3.7 % | sources 1.65 % + 1.17 %: 2.8 %; sinks 1.65 % + 1.64 %: 3.3 % | |

The one-cell copy that the architecture first named (one cell into four times rcal) would have
put the source against the copy at sqrt(1/2 + 1) sigma_u = 0.49 %, 1.47 % at 3 sigma, and the
sink at 1.86 %; it was left for its settling (design notes 56), and the eight-cell copy is
better matched than either.

## With the samples

From the CI run of b5d4777 (`signoff run signoff/gannet.toml` inside `.ci/run` on a clean clone;
core, start-up and mirror bank extracted, the other cells from their schematics), against the
last run with the switched four-cell copy (the CI run of a65b533):

| row (limit) | switched four-cell copy | eight-cell copy, always on |
|---|---|---|
| accuracy_mismatch: worst output of 10 samples at tt, in sleep (4 %; stretch 3 %) | 2.06 % (0.53 to 2.06) | 1.90 % (0.57 to 1.90) |
| accuracy_slow_cold: worst of 5 samples at slow_cold (4 %, project) | 2.72 % (0.74 to 2.72) | 2.50 % (0.55 to 2.50) |
| matching: sigma of sink over sink / source over source, 30 samples at tt (1 %) | 0.41 / 0.42 % | 0.41 / 0.35 % |
| matching_slow_cold: the same at slow_cold (1 %, project) | 0.57 / 0.55 % | 0.57 / 0.46 % |
| code_margin: calibrated code over 30 samples at slow_cold and fast_hot (2 to 29, project) | 5 to 25 | 6 to 25 |

The samples draw new values for every device when the device list changes, so the two columns'
samples are not the same draws. Read back into the budget, the measured sigmas at slow_cold give
sigma_u = 0.46 % (source over source) and sigma_n = 0.57 / sqrt(2) = 0.40 % (sink over sink), a
little above the aims: source against copy 0.36 % (1.09 % at 3 sigma), sink against copy
sqrt(0.36^2 + (sqrt(2) 0.40)^2) = 0.67 % (2.02 % at 3 sigma), so a sink's worst case by the
table's sum is 1.65 % + 2.13 % = 3.8 %, inside the 4 % limit and above the 3 % stretch; the
samples' worst, 2.5 % at slow_cold, lies well inside it.
