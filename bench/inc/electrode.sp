* Electrode: a differential source around the common mode at node incm (driven by the deck, or by
* source.sp), 10 kOhm per leg. .param vid (peak differential amplitude, V) and fin (Hz) come from
* the deck; AC 1 V differential.
vsp sp incm dc 0 sin(0 {vid/2} {fin}) ac 0.5
vsn sn incm dc 0 sin(0 {-vid/2} {fin}) ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k
