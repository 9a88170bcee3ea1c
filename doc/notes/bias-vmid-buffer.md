# vmid buffer: preset load and pump dumps

vmid is a resistor divider of the supply buffered by a symmetrical OTA with a decoupling capacitor. With an output mirror of six and 5 pF, a preset of the 8 pF integral capacitor from 1.2 V lifted vmid by about 70 mV at tt and up to 125 mV at ss. The integral pump's preset then took 125 ns to settle within 5 mV at tt (tb_cp_int.spice, vctl = 1.2 V). The proportional pump, which dumps its idle current into vmid, pulled vmid down by 64 mV while one branch was held on at pcode 16 (tb_cp_prop.spice at tt).

The output mirror is now ten to one (50 uA each way at rest), the input pair is five times wider and runs in weak inversion, and the capacitor is 10 pF, which also keeps the output pole dominant. The integral preset now settles in 95 ns at tt. A held branch still moves vmid (51 mV at pcode 16, 102 mV at pcode 31), but a 1 ns pulse at pcode 31 moves it by 6.4 mV, and a pulse of a few hundred ps by about 2 mV.
