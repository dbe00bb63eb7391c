// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

void Vlng___024root___eval_triggers_vec__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VicoTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VicoTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VicoFirstIteration)));
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__ico\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        if (in[n]) {
            return (1U);
        }
        n = ((IData)(1U) + n);
    } while ((1U > n));
    return (0U);
}

void Vlng___024root___ico_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ico_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk 
        = (1U & (IData)(vlSelfRef.inputs));
    vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n 
        = (1U & ((IData)(vlSelfRef.inputs) >> 1U));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run 
        = ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
           & (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late) 
               == (1U & ((IData)(vlSelfRef.inputs) 
                         >> 3U))) & (0x1eU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next 
        = (0x000007ffU & ((4U & (IData)(vlSelfRef.inputs))
                           ? (0x000007f8U & ((IData)(vlSelfRef.inputs) 
                                             >> 1U))
                           : ((8U & (IData)(vlSelfRef.inputs))
                               ? ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                  - ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                      ? 2U : 0x0010U))
                               : ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                  + ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                      ? 2U : 0x0010U)))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units 
        = (0x0000007fU & ((0x00000200U & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next))
                           ? ((IData)(0x40U) - (0x0000003fU 
                                                & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                   >> 3U)))
                           : (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                             >> 3U))));
}

void Vlng___024root___eval_ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((1ULL & vlSelfRef.__VicoTriggered[0U])) {
        vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk 
            = (1U & (IData)(vlSelfRef.inputs));
        vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n 
            = (1U & ((IData)(vlSelfRef.inputs) >> 1U));
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run 
            = ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
               & (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late) 
                   == (1U & ((IData)(vlSelfRef.inputs) 
                             >> 3U))) & (0x1eU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))));
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next 
            = (0x000007ffU & ((4U & (IData)(vlSelfRef.inputs))
                               ? (0x000007f8U & ((IData)(vlSelfRef.inputs) 
                                                 >> 1U))
                               : ((8U & (IData)(vlSelfRef.inputs))
                                   ? ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                      - ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                          ? 2U : 0x0010U))
                                   : ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                      + ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                          ? 2U : 0x0010U)))));
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units 
            = (0x0000007fU & ((0x00000200U & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next))
                               ? ((IData)(0x40U) - 
                                  (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                  >> 3U)))
                               : (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                 >> 3U))));
    }
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VicoExecute;
    // Body
    Vlng___024root___eval_triggers_vec__ico(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
    }
#endif
    __VicoExecute = Vlng___024root___trigger_anySet__ico(vlSelfRef.__VicoTriggered);
    if (__VicoExecute) {
        Vlng___024root___eval_ico(vlSelf);
    }
    return (__VicoExecute);
}

void Vlng___024root___eval_triggers_vec__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VactTriggered[0U] = (QData)((IData)(
                                                    ((((~ (IData)(vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n)) 
                                                       & (IData)(vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n__0)) 
                                                      << 1U) 
                                                     | ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk) 
                                                        & (~ (IData)(vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk__0))))));
    vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk__0 
        = vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk;
    vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n__0 
        = vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n;
}

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__act\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        if (in[n]) {
            return (1U);
        }
        n = ((IData)(1U) + n);
    } while ((1U > n));
    return (0U);
}

void Vlng___024root___nba_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*1:0*/ __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals = 0;
    CData/*0:0*/ __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine = 0;
    CData/*4:0*/ __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length = 0;
    CData/*6:0*/ __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles = 0;
    CData/*0:0*/ __Vdly__kitap_ctrl_cosim__DOT__locked;
    __Vdly__kitap_ctrl_cosim__DOT__locked = 0;
    // Body
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals 
        = vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__reversals;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles 
        = vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length 
        = vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length;
    __Vdly__kitap_ctrl_cosim__DOT__locked = vlSelfRef.kitap_ctrl_cosim__DOT__locked;
    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine 
        = vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine;
    if ((2U & (IData)(vlSelfRef.inputs))) {
        if ((1U & (((IData)(vlSelfRef.inputs) >> 2U) 
                   | (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run)))) {
            __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals = 0U;
            __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine = 0U;
            __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length = 0U;
            __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles = 0U;
            __Vdly__kitap_ctrl_cosim__DOT__locked = 0U;
        } else {
            if (((1U & ((IData)(vlSelfRef.inputs) >> 3U)) 
                 != (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late))) {
                __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length = 0U;
            } else if ((0x1fU != (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))) {
                __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length 
                    = (0x0000001fU & ((IData)(1U) + (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length)));
            }
            if ((((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__primed) 
                  & (~ (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine))) 
                 & ((1U & ((IData)(vlSelfRef.inputs) 
                           >> 3U)) != (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late)))) {
                if ((2U == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__reversals))) {
                    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine = 1U;
                } else {
                    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals 
                        = (3U & ((IData)(1U) + (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__reversals)));
                }
            }
            if (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
                 & (~ (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__locked)))) {
                if ((0x3fU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles))) {
                    __Vdly__kitap_ctrl_cosim__DOT__locked = 1U;
                } else {
                    __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles 
                        = (0x0000007fU & ((IData)(1U) 
                                          + (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles)));
                }
            }
        }
        vlSelfRef.kitap_ctrl_cosim__DOT__code = (0x000000ffU 
                                                 & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                    >> 3U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffffffffff8ULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | (IData)((IData)(
                                                                    (((2U 
                                                                       < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                      << 2U) 
                                                                     | (((1U 
                                                                          < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                         << 1U) 
                                                                        | (0U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffffffffffffc7ULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((5U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((4U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (3U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 3U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffffffffe3fULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((8U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((7U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (6U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 6U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffffffff1ffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x0bU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x0aU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (9U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 9U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffffffffff8fffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x0eU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x0dU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x0cU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000000cU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffffffc7fffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x11U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x10U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x0fU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000000fU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffffffffe3ffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x14U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x13U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x12U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000012U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffffffff1fffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x17U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x16U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x15U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000015U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffff8ffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x1aU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x19U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x18U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000018U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffffffc7ffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x1dU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x1cU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x1bU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000001bU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffffe3fffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x20U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x1fU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x1eU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000001eU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffff1ffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x23U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x22U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x21U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000021U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffff8fffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x26U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x25U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x24U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000024U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfffffc7fffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x29U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x28U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x27U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000027U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffffe3ffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x2cU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x2bU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x2aU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000002aU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffff1fffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x2fU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x2eU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x2dU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000002dU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfff8ffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x32U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x31U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x30U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000030U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xffc7ffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x35U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x34U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x33U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000033U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xfe3fffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x38U 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x37U 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x36U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000036U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0xf1ffffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x3bU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x3aU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x39U 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x00000039U));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0x8fffffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (((0x3eU 
                                                                        < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                       << 2U) 
                                                                      | (((0x3dU 
                                                                           < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)) 
                                                                          << 1U) 
                                                                         | (0x3cU 
                                                                            < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))))) 
                                                     << 0x0000003cU));
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = ((0x7fffffffffffffffULL 
                                                   & vlSelfRef.kitap_ctrl_cosim__DOT__therm) 
                                                  | ((QData)((IData)(
                                                                     (0x3fU 
                                                                      < (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units)))) 
                                                     << 0x0000003fU));
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator 
            = vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next;
    } else {
        __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals = 0U;
        __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine = 0U;
        __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length = 0U;
        __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles = 0U;
        __Vdly__kitap_ctrl_cosim__DOT__locked = 0U;
        vlSelfRef.kitap_ctrl_cosim__DOT__code = 0U;
        vlSelfRef.kitap_ctrl_cosim__DOT__therm = 0ULL;
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator = 0U;
    }
    vlSelfRef.kitap_ctrl_cosim__DOT__neg_a = ((1U & 
                                               ((IData)(vlSelfRef.inputs) 
                                                >> 1U)) 
                                              && (1U 
                                                  & VL_REDXOR_16(
                                                                 (0x0600U 
                                                                  & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next)))));
    vlSelfRef.kitap_ctrl_cosim__DOT__neg_b = ((1U & 
                                               ((IData)(vlSelfRef.inputs) 
                                                >> 1U)) 
                                              && (1U 
                                                  & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                     >> 0x0000000aU)));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__reversals 
        = __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__reversals;
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles 
        = __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles;
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length 
        = __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__run_length;
    vlSelfRef.kitap_ctrl_cosim__DOT__locked = __Vdly__kitap_ctrl_cosim__DOT__locked;
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine 
        = __Vdly__kitap_ctrl_cosim__DOT__ctrl__DOT__fine;
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__primed 
        = ((1U & ((IData)(vlSelfRef.inputs) >> 1U)) 
           && ((1U & (~ (((IData)(vlSelfRef.inputs) 
                          >> 2U) | (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run)))) 
               || (1U & (~ ((IData)(vlSelfRef.inputs) 
                            >> 2U)))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late 
        = ((1U & ((IData)(vlSelfRef.inputs) >> 1U)) 
           && (1U & ((IData)(vlSelfRef.inputs) >> 3U)));
    vlSelfRef.outputs_middle = (0x01ffffffU & (IData)(
                                                      (vlSelfRef.kitap_ctrl_cosim__DOT__therm 
                                                       >> 0x00000019U)));
    vlSelfRef.outputs_low = (0x01ffffffU & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__therm));
    vlSelfRef.outputs_high = (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__locked) 
                               << 0x00000018U) | (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__code) 
                                                   << 0x00000010U) 
                                                  | (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__neg_b) 
                                                      << 0x0000000fU) 
                                                     | (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__neg_a) 
                                                         << 0x0000000eU) 
                                                        | (0x00003fffU 
                                                           & (IData)(
                                                                     (vlSelfRef.kitap_ctrl_cosim__DOT__therm 
                                                                      >> 0x00000032U)))))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next 
        = (0x000007ffU & ((4U & (IData)(vlSelfRef.inputs))
                           ? (0x000007f8U & ((IData)(vlSelfRef.inputs) 
                                             >> 1U))
                           : ((8U & (IData)(vlSelfRef.inputs))
                               ? ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                  - ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                      ? 2U : 0x0010U))
                               : ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator) 
                                  + ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine)
                                      ? 2U : 0x0010U)))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units 
        = (0x0000007fU & ((0x00000200U & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next))
                           ? ((IData)(0x40U) - (0x0000003fU 
                                                & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                   >> 3U)))
                           : (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                             >> 3U))));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run 
        = ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
           & (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late) 
               == (1U & ((IData)(vlSelfRef.inputs) 
                         >> 3U))) & (0x1eU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))));
}

void Vlng___024root___eval_nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((3ULL & vlSelfRef.__VnbaTriggered[0U])) {
        Vlng___024root___nba_sequent__TOP__0(vlSelf);
    }
}

void Vlng___024root___trigger_orInto__act_vec_vec(VlUnpacked<QData/*63:0*/, 1> &out, const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_orInto__act_vec_vec\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = (out[n] | in[n]);
        n = ((IData)(1U) + n);
    } while ((0U >= n));
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    Vlng___024root___eval_triggers_vec__act(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
    }
#endif
    Vlng___024root___trigger_orInto__act_vec_vec(vlSelfRef.__VnbaTriggered, vlSelfRef.__VactTriggered);
    return (0U);
}

void Vlng___024root___trigger_clear__act(VlUnpacked<QData/*63:0*/, 1> &out) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_clear__act\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = 0ULL;
        n = ((IData)(1U) + n);
    } while ((1U > n));
}

bool Vlng___024root___eval_phase__nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VnbaExecute;
    // Body
    __VnbaExecute = Vlng___024root___trigger_anySet__act(vlSelfRef.__VnbaTriggered);
    if (__VnbaExecute) {
        Vlng___024root___eval_nba(vlSelf);
        Vlng___024root___trigger_clear__act(vlSelfRef.__VnbaTriggered);
    }
    return (__VnbaExecute);
}

void Vlng___024root___eval(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VicoIterCount;
    IData/*31:0*/ __VnbaIterCount;
    // Body
    __VicoIterCount = 0U;
    vlSelfRef.__VicoFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VicoIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
#endif
            VL_FATAL_MT("kitap_ctrl_cosim.v", 9, "", "DIDNOTCONVERGE: Input combinational region did not converge after '--converge-limit' of 100 tries");
        }
        __VicoIterCount = ((IData)(1U) + __VicoIterCount);
        vlSelfRef.__VicoPhaseResult = Vlng___024root___eval_phase__ico(vlSelf);
        vlSelfRef.__VicoFirstIteration = 0U;
    } while (vlSelfRef.__VicoPhaseResult);
    __VnbaIterCount = 0U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VnbaIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__act(vlSelfRef.__VnbaTriggered, "nba"s);
#endif
            VL_FATAL_MT("kitap_ctrl_cosim.v", 9, "", "DIDNOTCONVERGE: NBA region did not converge after '--converge-limit' of 100 tries");
        }
        __VnbaIterCount = ((IData)(1U) + __VnbaIterCount);
        vlSelfRef.__VactIterCount = 0U;
        do {
            if (VL_UNLIKELY(((0x00000064U < vlSelfRef.__VactIterCount)))) {
#ifdef VL_DEBUG
                Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
#endif
                VL_FATAL_MT("kitap_ctrl_cosim.v", 9, "", "DIDNOTCONVERGE: Active region did not converge after '--converge-limit' of 100 tries");
            }
            vlSelfRef.__VactIterCount = ((IData)(1U) 
                                         + vlSelfRef.__VactIterCount);
            vlSelfRef.__VactPhaseResult = Vlng___024root___eval_phase__act(vlSelf);
        } while (vlSelfRef.__VactPhaseResult);
        vlSelfRef.__VnbaPhaseResult = Vlng___024root___eval_phase__nba(vlSelf);
    } while (vlSelfRef.__VnbaPhaseResult);
}

#ifdef VL_DEBUG
void Vlng___024root___eval_debug_assertions(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_debug_assertions\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if (VL_UNLIKELY(((vlSelfRef.inputs & 0xf000U)))) {
        Verilated::overWidthError("inputs");
    }
}
#endif  // VL_DEBUG
