// ============================================================================
// ulb_params.svh  block parameters of the cycle model, tt
// ============================================================================

// Written by python3 -m uluboost.model from block simulations
// at the corner tt.

localparam real VOUT     = 1.800000e+00;  // V, storage node and control supply
localparam real CX       = 2.817803e-12;  // F, switch node, 0 V to Vout, pad included
localparam real RON_N    = 3.738812e-01;  // ohm, MN
localparam real RON_P    = 2.882752e+00;  // ohm, MP
localparam real VDIODE   = 7.163755e-01;  // V, MP body diode
localparam real TN_OFF   = 8.284478e-11;  // s, MN gate to the end of its channel current
localparam real TDEAD_0  = 3.394934e-09;  // s, MN gate-off to MP gate-on, 0 legs
localparam real TDEAD_1  = 1.587113e-09;  // s, MN gate-off to MP gate-on, 1 legs
localparam real TDEAD_2  = 9.824285e-10;  // s, MN gate-off to MP gate-on, 2 legs
localparam real TDEAD_3  = 6.744855e-10;  // s, MN gate-off to MP gate-on, 3 legs
localparam real TDEAD_4  = 4.788720e-10;  // s, MN gate-off to MP gate-on, 4 legs
localparam real TDEAD_5  = 3.555524e-10;  // s, MN gate-off to MP gate-on, 5 legs
localparam real TDEAD_6  = 2.719157e-10;  // s, MN gate-off to MP gate-on, 6 legs
localparam real TDEAD_7  = 2.065417e-10;  // s, MN gate-off to MP gate-on, 7 legs
localparam real TON_0    = 4.636070e-09;  // s, MP on-time at code 0
localparam real TON_63   = 1.368329e-07;  // s, MP on-time at code 63
localparam real TCMP     = 1.780365e-09;  // s, MP gate-off to the comparator strobe
localparam real QVDD_2   = 2.149585e-11;  // C, VDD charge a cycle, code 2
localparam real QVDD_8   = 2.193722e-11;  // C, VDD charge a cycle, code 8
localparam real QVDD_24  = 2.288211e-11;  // C, VDD charge a cycle, code 24
localparam real QVDD_38  = 2.374817e-11;  // C, VDD charge a cycle, code 38
localparam real QVOUT_2  = 2.844463e-12;  // C, pFET driver charge a cycle from VOUT, code 2
localparam real QVOUT_8  = 2.831658e-12;  // C, pFET driver charge a cycle from VOUT, code 8
localparam real QVOUT_24 = 3.383458e-12;  // C, pFET driver charge a cycle from VOUT, code 24
localparam real QVOUT_38 = 3.439398e-12;  // C, pFET driver charge a cycle from VOUT, code 38
localparam real IQ       = 2.201194e-07;  // A, VDD current between switching windows
localparam real ILEAK_P  = 1.438296e-10;  // A, MP off, Vout to LX at 100 mV
localparam real ILEAK_N  = 1.720364e-10;  // A, MN off, LX at 100 mV
localparam real PCTRL    = 4.500640e-08;  // W, controller, synthesised netlist
