// ============================================================================
// ulb_params.svh  block parameters of the cycle model, a test case
// ============================================================================

// Round figures near the typical corner, for the tests of the model.

localparam real VOUT     = 1.800000e+00;  // V, storage node and control supply
localparam real CX       = 4.000000e-12;  // F, switch node, 0 V to Vout, pad included
localparam real RON_N    = 3.000000e-01;  // ohm, MN
localparam real RON_P    = 1.000000e+00;  // ohm, MP
localparam real VDIODE   = 7.000000e-01;  // V, MP body diode
localparam real TN_OFF   = 3.000000e-10;  // s, MN gate to the end of its channel current
localparam real TDEAD_0  = 4.600000e-09;  // s, MN gate-off to MP gate-on, 0 legs
localparam real TDEAD_1  = 3.000000e-09;  // s, MN gate-off to MP gate-on, 1 legs
localparam real TDEAD_2  = 2.300000e-09;  // s, MN gate-off to MP gate-on, 2 legs
localparam real TDEAD_3  = 1.800000e-09;  // s, MN gate-off to MP gate-on, 3 legs
localparam real TDEAD_4  = 1.500000e-09;  // s, MN gate-off to MP gate-on, 4 legs
localparam real TDEAD_5  = 1.300000e-09;  // s, MN gate-off to MP gate-on, 5 legs
localparam real TDEAD_6  = 1.100000e-09;  // s, MN gate-off to MP gate-on, 6 legs
localparam real TDEAD_7  = 1.000000e-09;  // s, MN gate-off to MP gate-on, 7 legs
localparam real TON_0    = 4.000000e-09;  // s, MP on-time at code 0
localparam real TON_63   = 1.300000e-07;  // s, MP on-time at code 63
localparam real TCMP     = 2.000000e-09;  // s, MP gate-off to the comparator strobe
localparam real QVDD_2   = 2.000000e-11;  // C, VDD charge a cycle, code 2
localparam real QVDD_8   = 2.000000e-11;  // C, VDD charge a cycle, code 8
localparam real QVDD_24  = 2.200000e-11;  // C, VDD charge a cycle, code 24
localparam real QVDD_38  = 2.300000e-11;  // C, VDD charge a cycle, code 38
localparam real QVOUT_2  = 5.500000e-12;  // C, pFET driver charge a cycle from VOUT, code 2
localparam real QVOUT_8  = 5.500000e-12;  // C, pFET driver charge a cycle from VOUT, code 8
localparam real QVOUT_24 = 5.500000e-12;  // C, pFET driver charge a cycle from VOUT, code 24
localparam real QVOUT_38 = 5.500000e-12;  // C, pFET driver charge a cycle from VOUT, code 38
localparam real IQ       = 2.200000e-07;  // A, VDD current between switching windows
localparam real ILEAK_P  = 1.000000e-08;  // A, MP off, Vout to LX at 100 mV
localparam real ILEAK_N  = 5.000000e-09;  // A, MN off, LX at 100 mV
localparam real PCTRL    = 1.000000e-07;  // W, controller, synthesised netlist
