// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design internal header
// See Vlng.h for the primary calling header

#ifndef VERILATED_VLNG___024ROOT_H_
#define VERILATED_VLNG___024ROOT_H_  // guard

#include "verilated.h"


class Vlng__Syms;

class alignas(VL_CACHE_LINE_BYTES) Vlng___024root final {
  public:

    // DESIGN SPECIFIC STATE
    CData/*0:0*/ kitap_ctrl_cosim__DOT__neg_a;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__neg_b;
    CData/*7:0*/ kitap_ctrl_cosim__DOT__code;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__locked;
    CData/*0:0*/ kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n;
    CData/*0:0*/ kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk;
    CData/*1:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__reversals;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__fine;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__last_late;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__primed;
    CData/*4:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__run_length;
    CData/*6:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles;
    CData/*0:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__long_run;
    CData/*6:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units;
    CData/*0:0*/ __VstlFirstIteration;
    CData/*0:0*/ __VstlPhaseResult;
    CData/*0:0*/ __VicoFirstIteration;
    CData/*0:0*/ __VicoPhaseResult;
    CData/*0:0*/ __Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk__0;
    CData/*0:0*/ __Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n__0;
    CData/*0:0*/ __VactPhaseResult;
    CData/*0:0*/ __VnbaPhaseResult;
    VL_IN16(inputs,11,0);
    SData/*10:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator;
    SData/*10:0*/ kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next;
    VL_OUT(outputs_high,24,0);
    VL_OUT(outputs_middle,24,0);
    VL_OUT(outputs_low,24,0);
    IData/*31:0*/ __VactIterCount;
    QData/*63:0*/ kitap_ctrl_cosim__DOT__therm;
    VlUnpacked<QData/*63:0*/, 1> __VstlTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VicoTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VactTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VnbaTriggered;

    // INTERNAL VARIABLES
    Vlng__Syms* vlSymsp;
    const char* vlNamep;

    // CONSTRUCTORS
    Vlng___024root(Vlng__Syms* symsp, const char* namep);
    ~Vlng___024root();
    VL_UNCOPYABLE(Vlng___024root);

    // INTERNAL METHODS
    void __Vconfigure(bool first);
};


#endif  // guard
