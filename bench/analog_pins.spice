* Betrim digital-mode pins held as the readout holds them in the analog mode

* MODE AND SDCLK LOW, SDRST HIGH
Rmode_pin 0 mode 1k
Rsdclk_pin 0 sdclk 1k
Esdrst_pin sdrst_src 0 dvdd 0 1
Rsdrst_pin sdrst_src sdrst 1k

* BS LOAD
* The readout's input flip-flop and its wire
Cbs_pin bs 0 20f
