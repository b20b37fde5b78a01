* Static pins through 1 kOhm: EN high and the trim code from .param trim0..trim5 (0 or 1).
ven en_s 0 {vdd}
ren en_s en 1k
.include trim_pins.sp
