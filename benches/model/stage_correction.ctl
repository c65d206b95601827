  alter vdif acmag = 0
  alter vcord acmag = 1
  ac dec 10 10k 10meg
  let vod = v(voutp) - v(voutn)
  wrdata cor.txt vod i(vcorp)
  destroy all
  alter vcord acmag = 0
  alter vdif acmag = 1
