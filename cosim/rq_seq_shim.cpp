#include <memory>

#include "Vrq_seq_cosim.h"
#include "verilated.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// PORTS
// d_in and d_out each carry one 4-bit vector, most significant bit first: inputs {clk, rst_n,
// en, fsel} and outputs {ready, pre_n, bias_en, mode}.
constexpr unsigned int PORTS = 4;

// INSTANCE STATE
// The context lives as long as the model, and nothing is shared between instances.
struct Sequencer {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vrq_seq_cosim> model;
    bool started = false;
    unsigned int last_inputs = 0;
    Digital_State_t reported[PORTS] = {ZERO, ZERO, ZERO, ZERO};  // d_cosim starts its outputs at ZERO
};

static unsigned int bit_of(unsigned int port) { return PORTS - 1 - port; }

static void accept_input(co_info *info, unsigned int port, Digital_t *value) {
    auto *sequencer = static_cast<Sequencer *>(info->handle);
    // The model is two-state, so an input between the bridge's thresholds keeps its last value.
    if (port >= PORTS || value->state == UNKNOWN) return;
    const unsigned int mask = 1u << bit_of(port);
    if (value->state == ONE)
        sequencer->model->inputs |= mask;
    else
        sequencer->model->inputs &= ~mask;
}

// STEP
// A changed output is reported at once. After an input edge every output is reported again,
// changed or not: d_cosim posts only those that differ from the value ngspice holds, so an output
// event lost on ngspice's side, as with a timestep thrown away after it was posted, is posted again
// at the next clock edge rather than never. Reports are kept to steps with an edge, because each
// one makes d_cosim cut the timestep back to the edge wherever the step ran past it by more than
// the output delay.
static void step(co_info *info) {
    auto *sequencer = static_cast<Sequencer *>(info->handle);
    sequencer->model->eval();
    // d_cosim makes the first call at time zero. The inputs set there are no edge, so only what
    // differs from d_cosim's starting zeros is reported.
    const bool edge = sequencer->started && sequencer->model->inputs != sequencer->last_inputs;
    sequencer->started = true;
    sequencer->last_inputs = sequencer->model->inputs;
    for (unsigned int port = 0; port < PORTS; ++port) {
        Digital_t value = {(sequencer->model->outputs >> bit_of(port)) & 1u ? ONE : ZERO, STRONG};
        if (edge || value.state != sequencer->reported[port]) {
            sequencer->reported[port] = value.state;
            info->out_fn(info, port, &value);
        }
    }
}

static void cleanup(co_info *info) {
    auto *sequencer = static_cast<Sequencer *>(info->handle);
    if (!sequencer) return;
    sequencer->model->final();
    delete sequencer;
    info->handle = nullptr;
}

extern "C" void Cosim_setup(co_info *info) {
    auto *sequencer = new Sequencer;
    sequencer->context = std::make_unique<VerilatedContext>();
    sequencer->model = std::make_unique<Vrq_seq_cosim>(sequencer->context.get());
    info->handle = sequencer;
    info->step = step;
    info->in_fn = accept_input;
    info->cleanup = cleanup;
    info->in_count = PORTS;
    info->out_count = PORTS;
    info->inout_count = 0;
    // Verilator moves only on an input change, so the model runs after each input.
    info->method = After_input;
}
