model bench: the receive-path model at one range, with the transducer and load of the ac and noise benches

.include @ROOT@/benches/parts.spice
.include model_cards.spice
.temp @TEMP@

Nmodel out vout receive_path_@RANGE@
Xtransducer out 0 transducer_quiet
Cload vout 0 3p
Iecho 0 out dc 0 ac 1

.control
pre_osdi receive_path.osdi
set num_threads=1
op
ac lin 1 2.6meg 2.6meg
let zt_dbohm = db(v(vout))
print zt_dbohm
ac dec 40 100 200meg
let zt = db(v(vout))
meas ac zt_flat find zt at=1k
let zt_cut = zt_flat - 3
meas ac bandwidth when zt=zt_cut cross=last
set sqrnoise
noise v(vout) iecho lin 1 2.6meg 2.6meg 1
let noise_model_fa = 1e15 * sqrt(inoise_spectrum)
print noise_model_fa

* spectrum for the datasheet's plot
noise v(vout) iecho dec 10 100k 20meg
setplot previous
let noise_spectrum_fa = 1e15 * sqrt(inoise_spectrum)
wrdata noise_spectrum_@RANGE@.txt noise_spectrum_fa
.endc

.end
