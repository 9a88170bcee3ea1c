# Pump mirrors: model bins set the current ratios

The first pumps set their mirror ratios by device width, for example a cp_prop unit of w=2.2 l=2 against the w=10 l=2 diode in bias. The kit's nfet_01v8 and pfet_01v8 models are binned in width, and the bins disagree by far more than mismatch would. At tt, with equal gate and drain voltages, the nfet current per micron of width was 16% lower at w=2.2 than at w=10, and the pfet current per micron was 35% higher at w=2 than at w=8. tb_cp_prop.spice at tt and pcode 16 gave iup = 32.6 uA and idn = 35.8 uA against 35.2 uA, a -9% mismatch. The vmid buffer in bias showed the same fault as a 24 mV offset, from its w=4 and w=24 mirror devices.

Every current ratio in bias, cp_int and cp_prop is now set by the multiplier on one unit device per mirror (the nfet unit is w=1 l=2, the same as the ibias diode). The same bench at tt then gave 34.7 uA and 34.9 uA (-0.6%), and the vmid offset fell to 2 mV. A new mirror in these blocks must follow the same rule.
