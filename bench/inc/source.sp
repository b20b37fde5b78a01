* Electrode: a differential source around a steady 0.9 V common mode, 10 kOhm per leg
* (electrode.sp); .param vid and fin come from the deck.
vcmi incm 0 0.9
.include electrode.sp
