* The d_cosim deck's check of the logic's unknown output (design review DR-12): the wrapper drives
* xdut.xsar.unk to the supply while any logic output is x or z, and any such level fails the run.
* unk_max starts at a failing value, since a failed meas keeps the old one.
.save v(xdut.xsar.unk)
.control
setplot tran1
let unk_vh = vsupply/2
let unk_max = 1e9
meas tran unk_max max v(xdut.xsar.unk)
if unk_max > unk_vh
  echo "gannet_sar: unknown logic output in the d_cosim run (v(xdut.xsar.unk) reached $&unk_max V)"
  quit 1
end
echo "gannet_sar: every logic output known throughout the d_cosim run"
.endc
