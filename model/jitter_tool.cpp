// ---------------------------------------------------------------------------
// jitter_tool.cpp  Command-line tool of the random-jitter budget
// ---------------------------------------------------------------------------
#include "jitter.hpp"
#include "options.hpp"

#include <cmath>
#include <cstdio>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: jitter point  --params P --nf X [--band B]\n"
    "       jitter budget --params P --noise F --nf X --quant Q [--quant Q ...] [--band B]\n"
    "                     [--psd OUT]\n"
    "\n"
    "  point   band and vctrl of the operating point at N.F, from the fitted blocks,\n"
    "          at the band given or else the one nearest N.F x fref at 0.325 V\n"
    "  budget  rms jitter of each source from 10 kHz to 100 MHz in ps, with the\n"
    "          quantisation residual of the worst record (its edges, and its charge\n"
    "          error through the loop), and the sum with and without the assumed\n"
    "          reference, and with --psd each continuous source's L(f) in dBc/Hz\n";

double nf_option(const Options& options)
{
    const std::string&          value  = options.text("nf");
    const std::optional<double> result = parse_number(value);
    if (!result || !(*result >= 20 && *result <= 26))
        throw UsageError("--nf needs a number from 20 to 26, not '" + value + "'");
    return *result;
}

int band_option(const Options& options)
{
    if (!options.has("band"))
        return -1;
    const std::string&        value  = options.text("band");
    const std::optional<long> result = parse_whole(value, 10);
    if (!result || *result < 0 || *result >= ring_bands)
        throw UsageError("--band needs a band from 0 to " + std::to_string(ring_bands - 1) + ", not '" +
                         value + "'");
    return static_cast<int>(*result);
}

void figure(const std::string& name, double value, const char* format)
{
    std::printf("%s = ", name.c_str());
    std::printf(format, value);
    std::printf("\n");
}

void picoseconds(const std::string& name, double seconds)
{
    figure(name, seconds * 1e12, "%.4f");
}

int point(const Options& options)
{
    const AnalogBlocks   blocks(read_params(options.text("params")));
    const OperatingPoint at = operating_point(blocks, nf_option(options), band_option(options));
    figure("jitter_band", at.band, "%.0f");
    figure("jitter_vctrl_v", at.vctrl_v, "%.5f");
    return 0;
}

int budget(const Options& options)
{
    const LoopParams  params = read_params(options.text("params"));
    const NoiseParams noise  = read_noise(options.text("noise"));
    std::vector<QuantRecord> quant;
    for (const std::string& path : options.texts("quant"))
        quant.push_back(read_quant(path));

    const ReferenceProfile reference;
    const Band             band;
    const JitterBudget     result =
        jitter_budget(params, noise, quant, nf_option(options), reference, band, band_option(options));

    // Written ahead of the figures, so that a failed write prints none
    if (options.has("psd")) {
        char heading[200];
        std::snprintf(heading, sizeof heading,
                      "L(f) in dBc/Hz at %s, N.F %.6f, band %d, %.4f GHz, from .noise and sensitivities "
                      "through the fitted loop, reference assumed",
                      params.corner.c_str(), result.point.nf, result.point.band, result.point.fout_hz * 1e-9);
        write_phase_noise(options.text("psd"),
                          phase_noise(OutputNoise(params, noise, result.point, reference), band), heading);
    }

    std::printf("# jitter estimate at %s from .noise and sensitivities through the fitted loop, "
                "%.0f kHz to %.0f MHz, S_phi = 2 L(f)\n",
                params.corner.c_str(), band.low_hz * 1e-3, band.high_hz * 1e-6);
    std::printf("# reference assumed: L(f) = %.0f dBc/Hz floor plus %.0f dBc/Hz at %.0f kHz "
                "falling 20 dB a decade, in rj_reference_ps and rj_ps only\n",
                reference.floor_dbc, reference.close_dbc, reference.close_hz * 1e-3);
    figure("jitter_band", result.point.band, "%.0f");
    figure("jitter_vctrl_v", result.point.vctrl_v, "%.5f");
    figure("jitter_kvco_ghz_per_v", result.point.kvco_hz_per_v * 1e-9, "%.4f");
    figure("jitter_icp_ua", result.point.icp_a * 1e6, "%.2f");
    figure("jitter_bandwidth_mhz", result.bandwidth_hz * 1e-6, "%.3f");

    for (const JitterBudget::Quant& record : result.quant_records) {
        picoseconds("rj_quant_" + record.label + "_ps", record.edges_s);
        picoseconds("rj_quant_charge_" + record.label + "_ps", record.charge_s);
    }
    std::printf("# worst quantisation record: %s\n", result.quant_label.c_str());
    picoseconds("rj_quant_charge_ps", result.quant_charge_s);

    picoseconds("rj_ring_ps", result.ring_s);
    picoseconds("rj_pump_ps", result.pump_s);
    picoseconds("rj_resistor_ps", result.resistor_s);
    picoseconds("rj_quant_ps", result.quant_s);
    picoseconds("rj_divider_ps", result.divider_s);
    picoseconds("rj_detector_ps", result.detector_s);
    picoseconds("rj_buffer_ps", result.buffer_s);
    picoseconds("rj_reference_ps", result.reference_s);
    picoseconds("rj_no_ref_ps", result.no_reference_s());
    picoseconds("rj_ps", result.total_s());
    figure("noise_cpu_s", noise.cpu_s, "%.1f");
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const std::string command = argc > 1 ? argv[1] : "";
        if (command == "point")
            return point(Options(argc, argv, {"params", "nf", "band"}));
        if (command == "budget")
            return budget(Options(argc, argv, {"params", "noise", "nf", "quant", "band", "psd"},
                                          {"quant"}));
        throw UsageError(command.empty() ? "a command is needed" : "unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "jitter: %s\n\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter: %s\n", error.what());
        return 1;
    }
}
