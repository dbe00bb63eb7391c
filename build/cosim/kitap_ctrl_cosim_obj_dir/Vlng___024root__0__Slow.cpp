// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

VL_ATTR_COLD void Vlng___024root___eval_static(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_static\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk__0 
        = vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk;
    vlSelfRef.__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n__0 
        = vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n;
}

VL_ATTR_COLD void Vlng___024root___eval_initial(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_initial\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

VL_ATTR_COLD void Vlng___024root___eval_final(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_final\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG
VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf);

VL_ATTR_COLD void Vlng___024root___eval_settle(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_settle\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VstlIterCount;
    // Body
    __VstlIterCount = 0U;
    vlSelfRef.__VstlFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VstlIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
#endif
            VL_FATAL_MT("kitap_ctrl_cosim.v", 9, "", "DIDNOTCONVERGE: Settle region did not converge after '--converge-limit' of 100 tries");
        }
        __VstlIterCount = ((IData)(1U) + __VstlIterCount);
        vlSelfRef.__VstlPhaseResult = Vlng___024root___eval_phase__stl(vlSelf);
        vlSelfRef.__VstlFirstIteration = 0U;
    } while (vlSelfRef.__VstlPhaseResult);
}

VL_ATTR_COLD void Vlng___024root___eval_triggers_vec__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VstlTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VstlTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VstlFirstIteration)));
}

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__stl\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__stl(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'stl' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__stl\n"); );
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

VL_ATTR_COLD void Vlng___024root___stl_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___stl_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk 
        = (1U & (IData)(vlSelfRef.inputs));
    vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n 
        = (1U & ((IData)(vlSelfRef.inputs) >> 1U));
    vlSelfRef.outputs_middle = (0x01ffffffU & (IData)(
                                                      (vlSelfRef.kitap_ctrl_cosim__DOT__therm 
                                                       >> 0x00000019U)));
    vlSelfRef.outputs_low = (0x01ffffffU & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__therm));
    vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run 
        = ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
           & (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late) 
               == (1U & ((IData)(vlSelfRef.inputs) 
                         >> 3U))) & (0x1eU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))));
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
}

VL_ATTR_COLD void Vlng___024root___eval_stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((1ULL & vlSelfRef.__VstlTriggered[0U])) {
        vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk 
            = (1U & (IData)(vlSelfRef.inputs));
        vlSelfRef.kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n 
            = (1U & ((IData)(vlSelfRef.inputs) >> 1U));
        vlSelfRef.outputs_middle = (0x01ffffffU & (IData)(
                                                          (vlSelfRef.kitap_ctrl_cosim__DOT__therm 
                                                           >> 0x00000019U)));
        vlSelfRef.outputs_low = (0x01ffffffU & (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__therm));
        vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__long_run 
            = ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__fine) 
               & (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__last_late) 
                   == (1U & ((IData)(vlSelfRef.inputs) 
                             >> 3U))) & (0x1eU == (IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__run_length))));
        vlSelfRef.outputs_high = (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__locked) 
                                   << 0x00000018U) 
                                  | (((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__code) 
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
                               ? ((IData)(0x40U) - 
                                  (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                  >> 3U)))
                               : (0x0000003fU & ((IData)(vlSelfRef.kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next) 
                                                 >> 3U))));
    }
}

VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VstlExecute;
    // Body
    Vlng___024root___eval_triggers_vec__stl(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
    }
#endif
    __VstlExecute = Vlng___024root___trigger_anySet__stl(vlSelfRef.__VstlTriggered);
    if (__VstlExecute) {
        Vlng___024root___eval_stl(vlSelf);
    }
    return (__VstlExecute);
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__ico\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__ico(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'ico' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__act\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__act(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: @(posedge kitap_ctrl_cosim.__Vcellinp__ctrl__pi_clk)\n");
    }
    if ((1U & (IData)((triggers[0U] >> 1U)))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 1 is active: @(negedge kitap_ctrl_cosim.__Vcellinp__ctrl__rst_n)\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD void Vlng___024root___ctor_var_reset(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ctor_var_reset\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    const uint64_t __VscopeHash = VL_MURMUR64_HASH(vlSelf->vlNamep);
    vlSelf->inputs = VL_SCOPED_RAND_RESET_I(12, __VscopeHash, 9402531047108854917ull);
    vlSelf->outputs_high = VL_SCOPED_RAND_RESET_I(25, __VscopeHash, 16943557353679180725ull);
    vlSelf->outputs_middle = VL_SCOPED_RAND_RESET_I(25, __VscopeHash, 15071255187536639374ull);
    vlSelf->outputs_low = VL_SCOPED_RAND_RESET_I(25, __VscopeHash, 12573261498603772375ull);
    vlSelf->kitap_ctrl_cosim__DOT__therm = VL_SCOPED_RAND_RESET_Q(64, __VscopeHash, 8244819856778048467ull);
    vlSelf->kitap_ctrl_cosim__DOT__neg_a = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 15646883405586941637ull);
    vlSelf->kitap_ctrl_cosim__DOT__neg_b = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 10552780016971652456ull);
    vlSelf->kitap_ctrl_cosim__DOT__code = VL_SCOPED_RAND_RESET_I(8, __VscopeHash, 1502946452541343801ull);
    vlSelf->kitap_ctrl_cosim__DOT__locked = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 2004267420680585344ull);
    vlSelf->kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n = 0;
    vlSelf->kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk = 0;
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator = VL_SCOPED_RAND_RESET_I(11, __VscopeHash, 9766250511200211828ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__accumulator_next = VL_SCOPED_RAND_RESET_I(11, __VscopeHash, 14406642820244389162ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__reversals = VL_SCOPED_RAND_RESET_I(2, __VscopeHash, 13104834809229400384ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__fine = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 17817615194375231220ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__last_late = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 16684948672916347941ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__primed = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 16306280942153000211ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__run_length = VL_SCOPED_RAND_RESET_I(5, __VscopeHash, 17224515197432290038ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__fine_cycles = VL_SCOPED_RAND_RESET_I(7, __VscopeHash, 11753925149314025240ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__long_run = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 13914584996028441777ull);
    vlSelf->kitap_ctrl_cosim__DOT__ctrl__DOT__quadrature_units = VL_SCOPED_RAND_RESET_I(7, __VscopeHash, 317937039994349155ull);
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VstlTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VicoTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VactTriggered[__Vi0] = 0;
    }
    vlSelf->__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__pi_clk__0 = 0;
    vlSelf->__Vtrigprevexpr___TOP__kitap_ctrl_cosim__DOT____Vcellinp__ctrl__rst_n__0 = 0;
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VnbaTriggered[__Vi0] = 0;
    }
}
