parameter replacement case
.param code=15 mode=1 stop=440n
.param ripple=0.03 ripple_hz=96meg
.param twice=1
.param twice=2
vc0 c0 0 {code}
.end
