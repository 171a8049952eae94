* Reference with the buffer enabled and loaded as in kash_top

* The buffer follows a fixed 0.2 V input in unity gain, so the reference
* sees the buffer's bias input exactly as it does in the product.
Ren en vdd 50
Vinput input 0 0.2
Rinput input inp 1k

Xreference vdd 0 ibias bias_reference
Xbuffer vdd 0 inp out out ibias en test_buffer

* Tester load
Cload out 0 100p
Rload out 0 1meg

* Ut at the corner's temperature, for the reference ratio
Bthermal thermal 0 v=8.617333e-5*(temper+273.15)
