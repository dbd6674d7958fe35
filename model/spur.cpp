// ---------------------------------------------------------------------------
// spur.cpp       Spur extractor on clock edge times
// ---------------------------------------------------------------------------
#include "spur.hpp"

#include <Eigen/Dense>
#include <fftw3.h>

#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>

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

}  // namespace

SpurResult extract_spur(const std::vector<double>& edges, const SpurSettings& settings)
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
    const double    middle = 0.5 * static_cast<double>(count - 1);
    Eigen::MatrixXd design(count, 2);
    Eigen::VectorXd times(count);
    for (size_t n = 0; n < count; ++n) {
        design(n, 0) = 1.0;
        design(n, 1) = static_cast<double>(n) - middle;
        times(n)     = edges[n] - edges[0];
    }
    const Eigen::Vector2d line   = design.colPivHouseholderQr().solve(times);
    const double          period = line(1);
    if (!(period > 0))
        throw SpurError("the edges give no positive period");

    SpurResult result;
    result.edges         = count;
    result.frequency_hz  = 1.0 / period;
    result.offset_ppm    = settings.nominal_hz > 0 ? (result.frequency_hz / settings.nominal_hz - 1) * 1e6 : 0;
    result.resolution_hz = result.frequency_hz / static_cast<double>(count);
    result.reference_s   = edges[0] + line(0);

    // Windowed phase and its spectrum
    std::unique_ptr<double, FftwFree> input_memory(fftw_alloc_real(count));
    std::unique_ptr<fftw_complex, FftwFree> output_memory(fftw_alloc_complex(count / 2 + 1));
    double* input  = input_memory.get();
    auto*   output = reinterpret_cast<std::complex<double>*>(output_memory.get());
    double  window_sum = 0;
    for (size_t n = 0; n < count; ++n) {
        const double residual = times(n) - line(0) - line(1) * (static_cast<double>(n) - middle);
        const double w        = window_value(n, count);
        input[n]              = -2 * pi * residual / period * w;
        window_sum += w;
    }
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(count), input, output_memory.get(),
                                          FFTW_ESTIMATE);
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    const auto amplitude = [&](size_t k) { return 2.0 * std::abs(output[k]) / window_sum; };
    const size_t last_bin = count / 2;

    // Search range in bins
    const double bins_per_hz = 1.0 / result.resolution_hz;
    size_t       first       = static_cast<size_t>(std::ceil(settings.min_offset_hz * bins_per_hz));
    first                    = std::max<size_t>(first, main_lobe_bins);
    size_t last              = last_bin - main_lobe_bins;
    if (settings.max_offset_hz > 0)
        last = std::min(last, static_cast<size_t>(std::floor(settings.max_offset_hz * bins_per_hz)));
    if (first > last)
        throw SpurError("the record is too short for the offsets searched");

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
        output[best] * std::polar(1.0, 2 * pi * static_cast<double>(best) * middle / static_cast<double>(count));
    result.spur_hz        = static_cast<double>(best) * result.resolution_hz;
    result.spur_dbc       = 20 * std::log10(amplitude(best) / 2);
    result.spur_phase_deg = std::arg(centred) * 180 / pi;
    return result;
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
