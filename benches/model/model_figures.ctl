
* response and noise at maximum gain
alter vctl dc = 1.5
ac dec 20 10k 1g
let gd = db(mag(v(voutp) - v(voutn)))
wrdata response.txt gd
destroy all
noise v(voutp, voutn) vip dec 20 100k 10meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
destroy all
ac dec 20 100k 10meg
let gm = mag(v(voutp) - v(voutn))
wrdata noise_gain.txt gm
destroy all
