// ---------------------------------------------------------------------------
// bausynmodel.cpp  Command-line tool of the loop model
// ---------------------------------------------------------------------------
#include "margin.hpp"
#include "options.hpp"
#include "params.hpp"
#include "scenarios.hpp"
#include "spur.hpp"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: bausynmodel COMMAND OPTIONS\n"
    "\n"
    "  margin    --params P\n"
    "  trim      --params P --nf X [--noise-scale K] [--seed S] [--from-code C]\n"
    "            [--quant OUT] [--requant 0|1]\n"
    "  step      --params P --nf X --band B --gain G --vctrl V --v1 V --phase-step S\n"
    "            --mash-acc1 A --mash-acc2 B --cycles N --csv OUT [--release-lead S]\n"
    "            [--enable-edge E] [--divider-edges-before K]\n"
    "  coldstart --params P --nf X [--seed S]\n"
    "  spread    --params P --nf X --ppm PPM [--seed S]\n"
    "  spur      --edges FILE [--nominal-hz F] [--spacing-hz F] [--min-offset-hz F]\n"
    "            [--max-offset-hz F] [--spectrum OUT]\n"
    "  held      --params P --nf X --code C --spectrum OUT [--dac on|off]\n"
    "\n"
    "Figures are printed as 'name = value' lines. Any bad input exits non-zero.\n";

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

void figure(const char* name, double value, const char* format = "%.6g")
{
    std::printf("%s = ", name);
    std::printf(format, value);
    std::printf("\n");
}

double nf_option(const Options& options)
{
    const double nf = options.number("nf");
    if (!(nf >= 20 && nf <= 26))
        throw UsageError("--nf must lie from 20 to 26");
    return nf;
}

void print_spur(const char* prefix, const SpurRun& run)
{
    const std::string base(prefix);
    figure((base + "_code").c_str(), run.code, "%.0f");
    figure((base + "_dbc").c_str(), run.spur.spur_dbc, "%.2f");
    figure((base + "_hz").c_str(), run.spur.spur_hz, "%.6e");
}

// Charge error of every reference cycle of the spur record at the trimmed
// code, which the jitter budget reads
void write_quant(const std::string& path, const TrimResult& result)
{
    if (result.quant.empty())
        throw std::runtime_error("the trim left no quantisation record");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write file");
    std::fprintf(file, "# charge error after the DAC at code %d, one reference cycle a line\n",
                 result.trimmed.code);
    std::fprintf(file, "edges_rms_s = %.6e\n", result.quant_edges_s);
    std::fprintf(file, "# p_tvco charge_c\n");
    for (const QuantCycle& cycle : result.quant)
        std::fprintf(file, "%.9f %.6e\n", cycle.p, cycle.charge_c);
    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw std::runtime_error(path + ": write error");
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

int margin(const Options& options)
{
    const AnalogBlocks blocks(read_params(options.text("params")));
    const auto         cases = margin_cases(blocks);
    if (cases.empty())
        throw std::runtime_error("no band reaches N x fref from 0.20 to 0.45 V for any N from 20 to 26");

    std::printf("# %3s %5s %9s %14s %8s %14s %10s\n", "n", "band", "vctrl_v", "kvco_ghz_per_v",
                "icp_ua", "crossover_mhz", "margin_deg");
    const MarginCase* worst = &cases.front();
    std::set<int>     reached;
    for (const MarginCase& entry : cases) {
        std::printf("  %3d %5d %9.4f %14.4f %8.2f %14.3f %10.2f\n", entry.n, entry.band, entry.vctrl_v,
                    entry.kvco_hz_per_v * 1e-9, entry.icp_a * 1e6, entry.crossover_hz * 1e-6,
                    entry.margin_deg);
        reached.insert(entry.n);
        if (entry.margin_deg < worst->margin_deg)
            worst = &entry;
    }

    figure("pm_deg", worst->margin_deg, "%.2f");
    figure("pm_worst_n", worst->n, "%.0f");
    figure("pm_worst_band", worst->band, "%.0f");
    figure("pm_crossover_mhz", worst->crossover_hz * 1e-6, "%.3f");
    figure("pm_cases", static_cast<double>(cases.size()), "%.0f");
    figure("pm_unreached_n", static_cast<double>(7 - reached.size()), "%.0f");
    return 0;
}

int trim(const Options& options)
{
    TrimOptions settings;
    settings.nf          = nf_option(options);
    settings.noise_scale = options.number("noise-scale", 1.0);
    settings.seed        = static_cast<uint64_t>(options.whole("seed", 0, 1L << 40, 1));
    settings.from_code   = static_cast<int>(options.whole("from-code", 0, 255, 128));
    settings.requant     = options.whole("requant", 0, 1, 1) == 1;
    if (!(settings.noise_scale >= 0))
        throw UsageError("--noise-scale must not be negative");

    const TrimResult result = run_trim(read_params(options.text("params")), settings);
    figure("requant", settings.requant ? 1 : 0, "%.0f");
    figure("band", result.band, "%.0f");
    figure("lock_us", result.lock_us, "%.3f");
    figure("lms_us", result.lms_us, "%.3f");
    figure("cal_done", result.cal_done ? 1 : 0, "%.0f");
    figure("cal_fail_reports", static_cast<double>(result.cal_fail_rises), "%.0f");
    figure("trimmed_code", result.trimmed_code, "%.3f");
    figure("trimmed_code_low", result.code_low, "%.0f");
    figure("trimmed_code_high", result.code_high, "%.0f");
    figure("tracking_vctrl_v", result.vctrl_v, "%.4f");
    print_spur("spur", result.trimmed);
    print_spur("spur_mid", result.middle);
    figure("quant_cycles", static_cast<double>(result.quant.size()), "%.0f");
    figure("quant_edges_ps", result.quant_edges_s * 1e12, "%.4f");
    if (options.has("quant"))
        write_quant(options.text("quant"), result);
    return 0;
}

int step(const Options& options)
{
    const double start = cpu_seconds();

    StepOptions settings;
    settings.nf           = nf_option(options);
    settings.band         = static_cast<int>(options.whole("band", 0, 15));
    settings.gain_code    = static_cast<int>(options.whole("gain", 0, 255));
    settings.vctrl_v      = options.number("vctrl");
    settings.v1_v         = options.number("v1");
    settings.phase_step_s = options.number("phase-step");
    settings.acc1         = static_cast<uint32_t>(options.whole("mash-acc1", 0, (1 << 20) - 1));
    settings.acc2         = static_cast<uint32_t>(options.whole("mash-acc2", 0, (1 << 20) - 1));
    settings.cycles       = options.whole("cycles", 1, 100000);
    settings.release_lead_s = options.number("release-lead", settings.release_lead_s);
    settings.enable_edge    = static_cast<int>(options.whole("enable-edge", 1, 64, settings.enable_edge));
    settings.divider_edges_before = options.whole("divider-edges-before", 1, 64, 0);
    const std::string csv = options.text("csv");
    if (!(std::fabs(settings.phase_step_s) < 2e-9))
        throw UsageError("--phase-step must lie within 2 ns");
    if (!(settings.release_lead_s > 0 && settings.release_lead_s < 4e-9))
        throw UsageError("--release-lead must lie inside one reference period");

    const StepResult result = run_step(read_params(options.text("params"), FitScope::loop), settings);

    std::FILE* file = std::fopen(csv.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(csv + ": cannot write file");
    std::fprintf(file, "cycle,ref_ns,div_minus_ref_ns,vctrl_v,modulus\n");
    for (const StepCycle& cycle : result.cycles)
        std::fprintf(file, "%d,%.6f,%.6f,%.6f,%d\n", cycle.cycle, cycle.ref_s * 1e9,
                     cycle.div_minus_ref_s * 1e9, cycle.vctrl_v, cycle.modulus);
    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw std::runtime_error(csv + ": write error");

    figure("enable_ref_edge", settings.enable_edge, "%.0f");
    figure("divider_edges_before", static_cast<double>(result.divider_edges_before), "%.0f");
    figure("mash_steps_before", static_cast<double>(result.mash_steps), "%.0f");
    figure("first_div_minus_ref_ns", result.cycles.front().div_minus_ref_s * 1e9, "%.6f");
    figure("last_div_minus_ref_ns", result.cycles.back().div_minus_ref_s * 1e9, "%.6f");
    figure("model_cpu_s", cpu_seconds() - start, "%.3f");
    return 0;
}

int cold_start(const Options& options)
{
    ColdStartOptions settings;
    settings.nf   = nf_option(options);
    settings.seed = static_cast<uint64_t>(options.whole("seed", 0, 1L << 40, 1));

    const ColdStartResult result = run_cold_start(read_params(options.text("params")), settings);
    figure("coldstart_locked", result.locked ? 1 : 0, "%.0f");
    if (result.locked)
        figure("coldstart_lock_us", result.lock_us, "%.3f");
    figure("coldstart_cal_done", result.cal_done ? 1 : 0, "%.0f");
    if (result.cal_done)
        figure("coldstart_cal_done_us", result.cal_done_us, "%.3f");
    figure("coldstart_band", result.band, "%.0f");
    figure("coldstart_searches", static_cast<double>(result.searches), "%.0f");
    figure("coldstart_cal_fail_reports", static_cast<double>(result.cal_fail_rises), "%.0f");
    if (!result.locked || !result.cal_done) {
        std::fprintf(stderr, "bausynmodel: the cold start reached %s within %.1f us\n",
                     result.locked ? "LOCK but no cal_done" : "no LOCK",
                     settings.max_cycles * 4e-3);
        return 1;
    }
    return 0;
}

int spread(const Options& options)
{
    SpreadOptions settings;
    settings.nf   = nf_option(options);
    settings.ppm  = options.number("ppm");
    settings.seed = static_cast<uint64_t>(options.whole("seed", 0, 1L << 40, 1));
    if (!(settings.ppm > 0 && settings.ppm <= 5000))
        throw UsageError("--ppm must lie above 0 and at most 5000");

    const SpreadResult result = run_spread(read_params(options.text("params")), settings);
    figure("spread_ppm", settings.ppm, "%.0f");
    figure("spread_depth_ppm", (result.max_hz - result.min_hz) / result.max_hz * 1e6, "%.0f");
    figure("spread_code_before", result.trimmed_code, "%.3f");
    figure("spread_code_mean", result.spread_code, "%.3f");
    figure("spread_code_low", result.code_low, "%.0f");
    figure("spread_code_high", result.code_high, "%.0f");
    figure("spread_lock_falls", static_cast<double>(result.lock_falls), "%.0f");
    figure("spread_cal_done_falls", static_cast<double>(result.cal_done_falls), "%.0f");
    figure("spread_cal_fail_reports", static_cast<double>(result.cal_fail_rises), "%.0f");
    figure("spread_cal_done", result.cal_done_end ? 1 : 0, "%.0f");
    return 0;
}

int spur(const Options& options)
{
    SpurSettings settings;
    settings.nominal_hz    = options.number("nominal-hz", 0);
    settings.spacing_hz    = options.number("spacing-hz", 0);
    settings.min_offset_hz = options.number("min-offset-hz", 0);
    settings.max_offset_hz = options.number("max-offset-hz", 0);
    if (settings.nominal_hz < 0 || settings.spacing_hz < 0 || settings.min_offset_hz < 0 ||
        settings.max_offset_hz < 0)
        throw UsageError("frequencies must not be negative");

    const std::vector<double> edges  = read_edges(options.text("edges"));
    const SpurResult          result = extract_spur(edges, settings);

    if (options.has("spectrum")) {
        char heading[160];
        std::snprintf(heading, sizeof heading,
                      "phase spectrum of %zu edges at %.6f GHz, flat-top window, bins of %.1f Hz", result.edges,
                      result.frequency_hz * 1e-9, result.resolution_hz);
        write_spectrum(options.text("spectrum"), spur_spectrum(edges, settings), heading);
    }

    figure("edges", static_cast<double>(result.edges), "%.0f");
    figure("frequency_hz", result.frequency_hz, "%.9e");
    if (settings.nominal_hz > 0)
        figure("offset_ppm", result.offset_ppm, "%.4f");
    figure("resolution_hz", result.resolution_hz, "%.6e");
    figure("spur_hz", result.spur_hz, "%.6e");
    figure("spur_dbc", result.spur_dbc, "%.3f");
    figure("spur_phase_deg", result.spur_phase_deg, "%.2f");
    figure("spur_reference_s", result.reference_s, "%.9e");
    return 0;
}

// Spur record of the trim at a gain code held from the start, with the trim's
// settling and record lengths. With the DAC off the loop keeps the pump and
// its offset sink, and the DAC's cells sink nothing whatever the word.
int held(const Options& options)
{
    const TrimOptions trim_settings;
    const LoopParams  params = read_params(options.text("params"));
    const double      nf     = nf_option(options);
    const int         code   = static_cast<int>(options.whole("code", 0, 255));
    const std::string path   = options.text("spectrum");
    const std::string dac    = options.has("dac") ? options.text("dac") : "on";
    if (dac != "on" && dac != "off")
        throw UsageError("--dac must be on or off, not '" + dac + "'");
    const bool dac_on = dac == "on";

    LoopModel model(params, ModelSettings{});
    if (!dac_on)
        model.set_dac_gain_error(-1.0);   // every cell scaled to zero
    Setup     setup;
    setup.nf            = nf;
    setup.cal_mode      = cal_override;
    setup.gain_code     = code;
    setup.settle_cycles = 16;
    setup.preset_cycles = 16;
    configure(model, setup);
    if (!model.run_until([&] { return !model.logic().sensor_hold; }, trim_settings.lock_cycles))
        throw std::runtime_error("no LOCK within " + std::to_string(trim_settings.lock_cycles) +
                                 " reference cycles");
    model.run_ref_cycles(trim_settings.settle_cycles);
    if (model.logic().gain != code)
        throw std::runtime_error("the DAC gain code is " + std::to_string(model.logic().gain) + ", not " +
                                 std::to_string(code));

    model.record_ring_edges(true);
    model.run_ref_cycles(trim_settings.spur_cycles);
    model.record_ring_edges(false);
    if (!model.logic().lock)
        throw std::runtime_error("LOCK fell during the spur record");

    SpurSettings settings;
    settings.nominal_hz    = nf * params.fref_hz;
    settings.min_offset_hz = trim_settings.spur_min_hz;
    settings.max_offset_hz = params.fref_hz / 2;
    const std::vector<double>& edges  = model.record().ring;
    const SpurResult           result = extract_spur(edges, settings);

    char heading[200];
    std::snprintf(heading, sizeof heading,
                  "phase spectrum of the model at %s, N.F %.6f, band %d, gain code %d held, DAC %s, %zu edges, "
                  "flat-top window, bins of %.1f Hz",
                  params.corner.c_str(), nf, model.logic().band, code, dac.c_str(), result.edges,
                  result.resolution_hz);
    write_spectrum(path, spur_spectrum(edges, settings), heading);

    figure("band", model.logic().band, "%.0f");
    figure("held_code", code, "%.0f");
    figure("dac_on", dac_on ? 1 : 0, "%.0f");
    figure("spur_dbc", result.spur_dbc, "%.2f");
    figure("spur_hz", result.spur_hz, "%.6e");
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw UsageError("no command");
        const std::string command = argv[1];

        if (command == "margin")
            return margin(Options(argc, argv, {"params"}));
        if (command == "trim")
            return trim(Options(argc, argv, {"params", "nf", "noise-scale", "seed", "from-code", "quant",
                                             "requant"}));
        if (command == "step")
            return step(Options(argc, argv, {"params", "nf", "band", "gain", "vctrl", "v1", "phase-step",
                                             "mash-acc1", "mash-acc2", "cycles", "csv", "release-lead",
                                             "enable-edge", "divider-edges-before"}));
        if (command == "coldstart")
            return cold_start(Options(argc, argv, {"params", "nf", "seed"}));
        if (command == "spread")
            return spread(Options(argc, argv, {"params", "nf", "ppm", "seed"}));
        if (command == "spur")
            return spur(Options(argc, argv, {"edges", "nominal-hz", "spacing-hz", "min-offset-hz",
                                             "max-offset-hz", "spectrum"}));
        if (command == "held")
            return held(Options(argc, argv, {"params", "nf", "code", "spectrum", "dac"}));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "bausynmodel: %s\n\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bausynmodel: %s\n", error.what());
        return 1;
    }
}
