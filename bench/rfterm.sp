* niara_rfterm input return loss at 2.44 GHz

* RF source: two 50 ohm halves in antiphase about the RF gate bias
VBIAS bias 0 0.6
VRFP src_p bias dc 0 ac 0.5 0
VRFN src_n bias dc 0 ac 0.5 180
RRFP src_p feed_p 50
RRFN src_n feed_n 50

* 0 V sources read the current into each pin
VIP feed_p rfg_p dc 0
VIN feed_n rfg_n dc 0

xterm 0 rfg_p rfg_n vg_rf niara_rfterm

* Differential impedance against the 100 ohm source
.control
set num_threads=1
ac lin 1 2.44g 2.44g
let idiff = (i(VIP) - i(VIN)) / 2
let zin = (v(rfg_p) - v(rfg_n)) / idiff
let gamma = (zin - 100) / (zin + 100)
let return_loss = -db(gamma)
let zin_real = real(zin)
let zin_imag = imag(zin)
echo "return_loss_db = $&return_loss"
echo "zin_real_ohm = $&zin_real"
echo "zin_imag_ohm = $&zin_imag"
.endc
.end
