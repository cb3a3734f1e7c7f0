===========================================
Bias outputs left floating while disabled
===========================================

With en low, ulb_bias switched off its output devices and left ibd and ibt
to whatever their loads made of them. The diode of the delay element held
ibd at 0.22 V and the switched-off diode of the timer left ibt at 0.25 V
(scratch split run at ss_hot, 2026-12-22), so both mirror gate lines sat
above VSS on leakage alone.

Fix: two small nFETs driven by the inverted enable tie ibd and ibt to VSS
while the bias is off. They are off whenever the bias runs.
