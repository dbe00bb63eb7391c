// -----------------------------------------------------------------------------
// kitap_ctrl_cosim.cpp : the integrator as a d_cosim library for the benches
// -----------------------------------------------------------------------------

// d_cosim (XSPICE) opens this library for each instance of the integrator and
// calls Cosim_setup once; it then passes input changes bit by bit and calls
// step() after them. The Verilated wrapper kitap_ctrl_cosim has one input
// vector of 12 bits and one output vector of 26 bits, and the decks list
// both most significant bit first, so port i is bit (width - 1 - i).
//
// The sample shim that ngspice installs (scripts/src/verilator_shim.cpp,
// which vlnggen builds) keeps the outputs it has reported in one static
// array, shared by every instance and kept across an ngspice reset, and
// reports only the bits that differ from that array; it also frees its
// Verilator context at the end of Cosim_setup while the model still points
// at it. Here each instance owns its context and model, and every step
// reports all 26 outputs. d_cosim posts only the bits that differ from the
// values XSPICE holds, so a full report posts exactly the changes, and no
// output can stay behind on a record of its own (design note 4.19).

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vkitap_ctrl_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned int INPUT_BITS  = 12;
constexpr unsigned int OUTPUT_BITS = 26;

struct Instance {
    std::unique_ptr<VerilatedContext>  context;
    std::unique_ptr<Vkitap_ctrl_cosim> model;
};

Instance *instance(struct co_info *info)
{
    return static_cast<Instance *>(info->handle);
}

// One input bit. The bridges never drive UNKNOWN, and Verilator is two-state,
// so an UNKNOWN leaves the bit as it was.
void accept_input(struct co_info *info, unsigned int port, Digital_t *value)
{
    if (port >= INPUT_BITS || value->state == UNKNOWN)
        return;
    const uint32_t mask = 1u << (INPUT_BITS - 1 - port);
    Vkitap_ctrl_cosim *model = instance(info)->model.get();
    if (value->state == ONE)
        model->inputs = model->inputs | mask;
    else
        model->inputs = model->inputs & ~mask;
}

// The logic has no delays of its own: evaluate, then report every output.
void step(struct co_info *info)
{
    Vkitap_ctrl_cosim *model = instance(info)->model.get();
    model->eval();
    for (unsigned int port = 0; port < OUTPUT_BITS; ++port) {
        Digital_t value;
        value.state    = (model->outputs >> (OUTPUT_BITS - 1 - port)) & 1u ? ONE : ZERO;
        value.strength = STRONG;
        info->out_fn(info, port, &value);
    }
}

void cleanup(struct co_info *info)
{
    Instance *own = instance(info);
    if (own) {
        own->model->final();
        delete own;
    }
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    Instance *own = new Instance;
    own->context.reset(new VerilatedContext);
    own->model.reset(new Vkitap_ctrl_cosim{own->context.get()});

    info->handle      = own;
    info->in_count    = INPUT_BITS;
    info->out_count   = OUTPUT_BITS;
    info->inout_count = 0;
    info->in_fn       = accept_input;
    info->step        = step;
    info->cleanup     = cleanup;
    info->method      = After_input;  // the model moves only on an input
}
