// ---------------------------------------------------------------------------
// spur.cpp       Spur extractor on clock edge times
// ---------------------------------------------------------------------------
#include "spur.hpp"

#include <Eigen/Dense>
#include <fftw3.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <utility>

namespace {

constexpr double pi            = 3.14159265358979323846;
constexpr size_t minimum_edges = 256;
constexpr int    main_lobe_bins = 6;

// Flat-top window, whose gain varies by under 0.02 dB across a bin, so a
// line reads its level wherever it falls between bins.
constexpr double flat_top[5] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};

struct FftwFree
{
    void operator()(void* memory) const { fftw_free(memory); }
};

double window_value(size_t n, size_t length)
{
    const double x = 2 * pi * static_cast<double>(n) / static_cast<double>(length - 1);
    return flat_top[0] - flat_top[1] * std::cos(x) + flat_top[2] * std::cos(2 * x) -
           flat_top[3] * std::cos(3 * x) + flat_top[4] * std::cos(4 * x);
}

// Phase of the edges against their fitted line, windowed, and its spectrum
struct PhaseSpectrum
{
    size_t                            count      = 0;
    double                            middle     = 0;   // index of the middle edge
    double                            period     = 0;
    double                            start      = 0;   // t0 of the line, from the first edge
    double                            window_sum = 0;
    std::vector<std::complex<double>> bins;

    double amplitude(size_t k) const { return 2.0 * std::abs(bins[k]) / window_sum; }
};

PhaseSpectrum phase_spectrum(const std::vector<double>& edges)
{
    const size_t count = edges.size();
    if (count < minimum_edges)
        throw SpurError("too few edges (" + std::to_string(count) + ", at least " +
                        std::to_string(minimum_edges) + " are needed)");
    for (size_t n = 0; n < count; ++n) {
        if (!std::isfinite(edges[n]))
            throw SpurError("edge " + std::to_string(n + 1) + " is not a number");
        if (n > 0 && !(edges[n] > edges[n - 1]))
            throw SpurError("edge " + std::to_string(n + 1) + " does not follow the one before");
    }

    // Straight line t = t0 + n T, fitted about the middle edge
    PhaseSpectrum spectrum;
    spectrum.count  = count;
    spectrum.middle = 0.5 * static_cast<double>(count - 1);
    Eigen::MatrixXd design(count, 2);
    Eigen::VectorXd times(count);
    for (size_t n = 0; n < count; ++n) {
        design(n, 0) = 1.0;
        design(n, 1) = static_cast<double>(n) - spectrum.middle;
        times(n)     = edges[n] - edges[0];
    }
    const Eigen::Vector2d line = design.colPivHouseholderQr().solve(times);
    spectrum.start  = line(0);
    spectrum.period = line(1);
    if (!(spectrum.period > 0))
        throw SpurError("the edges give no positive period");

    // Windowed phase and its spectrum
    std::unique_ptr<double, FftwFree> input_memory(fftw_alloc_real(count));
    std::unique_ptr<fftw_complex, FftwFree> output_memory(fftw_alloc_complex(count / 2 + 1));
    double* input = input_memory.get();
    for (size_t n = 0; n < count; ++n) {
        const double residual = times(n) - line(0) - line(1) * (static_cast<double>(n) - spectrum.middle);
        const double w        = window_value(n, count);
        input[n]              = -2 * pi * residual / spectrum.period * w;
        spectrum.window_sum += w;
    }
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(count), input, output_memory.get(),
                                          FFTW_ESTIMATE);
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    const auto* output = reinterpret_cast<const std::complex<double>*>(output_memory.get());
    spectrum.bins.assign(output, output + count / 2 + 1);
    return spectrum;
}

// First and last bin searched
std::pair<size_t, size_t> search_range(const PhaseSpectrum& spectrum, double resolution_hz,
                                       const SpurSettings& settings)
{
    const double bins_per_hz = 1.0 / resolution_hz;
    size_t       first       = static_cast<size_t>(std::ceil(settings.min_offset_hz * bins_per_hz));
    first                    = std::max<size_t>(first, main_lobe_bins);
    size_t last              = spectrum.count / 2 - main_lobe_bins;
    if (settings.max_offset_hz > 0)
        last = std::min(last, static_cast<size_t>(std::floor(settings.max_offset_hz * bins_per_hz)));
    if (first > last)
        throw SpurError("the record is too short for the offsets searched");
    return {first, last};
}

}  // namespace

SpurResult extract_spur(const std::vector<double>& edges, const SpurSettings& settings)
{
    const PhaseSpectrum spectrum = phase_spectrum(edges);
    const size_t        count    = spectrum.count;

    SpurResult result;
    result.edges         = count;
    result.frequency_hz  = 1.0 / spectrum.period;
    result.offset_ppm    = settings.nominal_hz > 0 ? (result.frequency_hz / settings.nominal_hz - 1) * 1e6 : 0;
    result.resolution_hz = result.frequency_hz / static_cast<double>(count);
    result.reference_s   = edges[0] + spectrum.start;

    const auto amplitude = [&](size_t k) { return spectrum.amplitude(k); };
    const double bins_per_hz = 1.0 / result.resolution_hz;
    const auto [first, last] = search_range(spectrum, result.resolution_hz, settings);

    // Largest line, among whole multiples of the spacing when one is given
    size_t best = 0;
    if (settings.spacing_hz > 0) {
        for (double harmonic = 1;; harmonic += 1) {
            const double centre = harmonic * settings.spacing_hz * bins_per_hz;
            if (centre > static_cast<double>(last) + 0.5)
                break;
            const long middle_bin = std::lround(centre);
            for (long k = middle_bin - 2; k <= middle_bin + 2; ++k)
                if (k >= static_cast<long>(first) && k <= static_cast<long>(last) &&
                    (best == 0 || amplitude(k) > amplitude(best)))
                    best = static_cast<size_t>(k);
        }
    } else {
        for (size_t k = first; k <= last; ++k)
            if (best == 0 || amplitude(k) > amplitude(best))
                best = k;
    }
    if (best == 0)
        throw SpurError("no multiple of the spacing lies in the offsets searched");

    // The window is even about the middle edge, so the bin turned back by the
    // middle's delay holds the line's phase there.
    const std::complex<double> centred =
        spectrum.bins[best] *
        std::polar(1.0, 2 * pi * static_cast<double>(best) * spectrum.middle / static_cast<double>(count));
    result.spur_hz        = static_cast<double>(best) * result.resolution_hz;
    result.spur_dbc       = 20 * std::log10(amplitude(best) / 2);
    result.spur_phase_deg = std::arg(centred) * 180 / pi;
    return result;
}

std::vector<SpectrumBin> spur_spectrum(const std::vector<double>& edges, const SpurSettings& settings)
{
    const PhaseSpectrum spectrum   = phase_spectrum(edges);
    const double        resolution = 1.0 / (spectrum.period * static_cast<double>(spectrum.count));
    const auto [first, last]       = search_range(spectrum, resolution, settings);

    std::vector<SpectrumBin> result;
    for (size_t k = first; k <= last; ++k) {
        const double level = 20 * std::log10(spectrum.amplitude(k) / 2);
        result.push_back({static_cast<double>(k) * resolution, std::max(level, spectrum_floor_dbc)});
    }
    return result;
}

void write_spectrum(const std::string& path, const std::vector<SpectrumBin>& spectrum,
                    const std::string& heading)
{
    if (spectrum.empty())
        throw SpurError(path + ": no bins to write");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw SpurError(path + ": cannot write file");
    std::fprintf(file, "# %s\n", heading.c_str());
    std::fprintf(file, "# offset_hz level_dbc\n");
    for (const SpectrumBin& bin : spectrum)
        std::fprintf(file, "%.6e %.2f\n", bin.offset_hz, bin.level_dbc);
    const bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw SpurError(path + ": write error");
}

std::vector<double> read_edges(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw SpurError(path + ": cannot read file");

    std::vector<double> edges;
    std::string         line;
    for (int number = 1; std::getline(file, line); ++number) {
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string        word, extra;
        if (!(words >> word))
            continue;
        if (words >> extra)
            throw SpurError(path + ":" + std::to_string(number) + ": more than one value on the line");
        char* end = nullptr;
        errno     = 0;
        const double value = std::strtod(word.c_str(), &end);
        if (*end != '\0' || errno != 0 || !std::isfinite(value))
            throw SpurError(path + ":" + std::to_string(number) + ": '" + word + "' is not a time");
        edges.push_back(value);
    }
    if (file.bad())
        throw SpurError(path + ": read error");
    return edges;
}
