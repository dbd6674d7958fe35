// ---------------------------------------------------------------------------
// cases_registers.cpp  Cases of the APB register block
// ---------------------------------------------------------------------------
#include "cases.hpp"

#include <utility>

namespace {

struct Field
{
    const char* name;
    uint8_t     address;
    uint32_t    reset;
    uint32_t    mask;
};

// Reset values are the parameters of bausyn_logic.
const Field fields[] = {
    {"ctrl",     reg::ctrl,     0x00000021, 0x0000003F},
    {"freq",     reg::freq,     23u << 20 | 16384, 0x01FFFFFF},
    {"ssc_step", reg::ssc_step, 0,          0x000FFFFF},
    {"ssc_half", reg::ssc_half, 4000,       0x00001FFF},
    {"band",     reg::band,     8,          0x0000000F},
    {"gain",     reg::gain,     128,        0x000000FF},
    {"timers",   reg::timers,   250u << 16 | 6400, 0xFFFFFFFF},
    {"acc1",     reg::acc1,     0,          0x000FFFFF},
    {"acc2",     reg::acc2,     0,          0x000FFFFF},
};

// Register block reset with the rest of the logic held in reset
std::unique_ptr<Run> idle_registers(Bench& bench)
{
    auto run = std::make_unique<Run>(bench.params());
    run->model().set_rst_n(false);
    run->model().set_presetn(false);
    run->model().run_for(100e-9);
    run->model().set_presetn(true);
    run->model().run_for(100e-9);
    return run;
}

std::vector<uint32_t> read_all(Run& run)
{
    std::vector<uint32_t> values;
    for (const Field& field : fields)
        values.push_back(run.read(field.address));
    values.push_back(run.read(reg::status));
    return values;
}

void write_and_read(Run& run, const Field& field, uint32_t value)
{
    run.write(field.address, value);
    const uint32_t read = run.read(field.address);
    require(read == (value & field.mask),
            text("%s reads 0x%08x after a write of 0x%08x", field.name, read, value));
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

void read_back(Bench& bench)
{
    auto run = idle_registers(bench);
    for (const Field& field : fields) {
        const uint32_t read = run->read(field.address);
        require(read == field.reset, text("%s resets to 0x%08x, not 0x%08x", field.name, read, field.reset));
    }

    // Patterns that keep N.F and the spread valid with the spread off
    const std::pair<const Field&, std::vector<uint32_t>> patterns[] = {
        {fields[1], {23u << 20 | 0xAAAAA, 20u << 20 | 0x55555, 0xFE000000u | 25u << 20 | 0x12345}},
        {fields[2], {0xAAAAA, 0x55555, 0xFFFFFFFF}},
        {fields[3], {0x0AAA, 0x1555, 0xFFFFFFFF}},
        {fields[4], {0xA, 0x5, 0xFFFFFFFF}},
        {fields[5], {0xAA, 0x55, 0xFFFFFFFF}},
        {fields[6], {0xAAAA5555, 0x5555AAAA, 0xFFFFFFFF}},
        {fields[7], {0xAAAAA, 0x55555, 0xFFFFFFFF}},
        {fields[8], {0xAAAAA, 0x55555, 0xFFFFFFFF}},
    };
    for (const auto& [field, values] : patterns)
        for (uint32_t value : values)
            write_and_read(*run, field, value);

    // Control last, with a spread that its check accepts
    write_and_read(*run, fields[2], 0);
    write_and_read(*run, fields[3], 4000);
    write_and_read(*run, fields[1], 23u << 20 | 16384);
    for (uint32_t value : {0x17u, 0x0Au, 0xFFFFFFE3u, 0x00u})
        write_and_read(*run, fields[0], value);

    const uint32_t status = run->read(reg::status);
    require((status & reg::status_error) == 0, text("the error bit is set (status 0x%08x)", status));
}

void unmapped_write(Bench& bench)
{
    auto run = idle_registers(bench);
    run->write(reg::gain, 0x5A);
    run->write(reg::band, 0x3);
    const auto before = read_all(*run);

    for (uint8_t address : {0x28, 0x2C, 0x40, 0x80, 0xFC, 0x01, 0x06, 0x27}) {
        const ApbResult result = run->transfer_write(address, 0xFFFFFFFF);
        require(result.error, text("no PSLVERR on a write to 0x%02x", address));
        const auto after = read_all(*run);
        for (size_t i = 0; i < before.size(); ++i)
            require(after[i] == before[i],
                    text("a write to 0x%02x changed %s from 0x%08x to 0x%08x", address,
                         i < std::size(fields) ? fields[i].name : "status", before[i], after[i]));
    }
}

// A rejected write answers PSLVERR, sets the error bit and leaves every
// register and the loop as they were.
void require_rejected(Run& run, uint8_t address, uint32_t value, const char* what)
{
    const auto      before = read_all(run);
    const ApbResult result = run.transfer_write(address, value);
    require(result.error, text("no PSLVERR on %s", what));
    const auto after = read_all(run);
    for (size_t i = 0; i + 1 < before.size(); ++i)
        require(after[i] == before[i], text("%s changed %s", what, fields[i].name));
    require(after.back() & reg::status_error, text("no error bit after %s", what));
    run.write(reg::status, reg::status_error);
    require(!(run.read(reg::status) & reg::status_error), "the error bit did not clear");
}

void spread_limit(Bench& bench)
{
    const double nf     = 23 + fraction_64th;
    Setup        setup  = short_setup(nf);
    setup.ssc_enable    = true;
    setup.ssc_ppm       = 5000;
    setup.ssc_half      = 4000;
    Run run(bench.params());
    run.start(setup);
    run.lock(lock_limit);

    // N.F of 20.000 under a full spread, while locked
    const double before_hz = run.window_hz(8000);
    require_rejected(run, reg::freq, frequency_word(20.0), "N.F 20.000 with the spread on");
    run.cycles(256);
    const double after_hz = run.window_hz(8000);
    require(std::fabs(after_hz / before_hz - 1) < 100e-6,
            text("the loop moved by %.0f ppm after the refused write", (after_hz / before_hz - 1) * 1e6));
    require(run.events().lock_falls == 0, "LOCK fell after the refused write");

    // The same setting reached from the other side, and its neighbours
    Setup plain      = setup;
    plain.ssc_enable = false;
    run.write(reg::ctrl, control_word(plain));
    run.write(reg::freq, frequency_word(20.0));
    require_rejected(run, reg::ctrl, control_word(setup), "spread on at N.F 20.000");
    require_rejected(run, reg::freq, frequency_word(26.0) + 1, "N.F above 26");
    require_rejected(run, reg::freq, frequency_word(20.0) - 1, "N.F below 20");
    run.write(reg::freq, frequency_word(nf));
    run.write(reg::ctrl, control_word(setup));
    require_rejected(run, reg::ssc_step, spread_step(nf, 6000, 4000), "a spread of 6000 ppm");
}

}  // namespace

void add_register_cases(Bench& bench)
{
    bench.add("register_read_back", read_back);
    bench.add("unmapped_write", unmapped_write);
    bench.add("spread_limit_20", spread_limit);
}
