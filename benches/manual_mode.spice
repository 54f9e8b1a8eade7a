* Bench ties of the tuner's pins in manual mode

* auto, ph1 and ph2 at ground, rst_n and hold at the supply
vauto auto 0 dc 0
vph1 ph1 0 dc 0
vph2 ph2 0 dc 0
vrst_n rst_n vdd dc 0
vhold hold vdd dc 0
