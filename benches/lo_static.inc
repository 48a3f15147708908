* Six LO phases held static, all low; a deck sets one high with alter @vlo1p[dc]
vlo1p s1p 0 dc 0
vlo2p s2p 0 dc 0
vlo3p s3p 0 dc 0
vlo1n s1n 0 dc 0
vlo2n s2n 0 dc 0
vlo3n s3n 0 dc 0
