
* low-frequency response at VCTRL 1.5 V, then 0.3 V: the canceller's high-pass corner
unset appendwrite
foreach vset 1.5 0.3
  alter vctl dc = $vset
  ac dec 20 1 10meg
  let gd = db(mag(v(voutp) - v(voutn)))
  wrdata fhp.txt gd
  set appendwrite
  destroy all
end
unset appendwrite
