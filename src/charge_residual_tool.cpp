// ---------------------------------------------------------------------------
// charge_residual_tool.cpp     Residual mismatch and balanced code from lock cycles
// ---------------------------------------------------------------------------
#include "charge_residual.hpp"
#include "lock_point.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: residual slopes TABLE...\n"
    "       residual balance CODE_A TABLE_A CODE_B TABLE_B\n"
    "       residual point PARAMS NF BAND CODE\n"
    "\n"
    "  A table holds one lock cycle a line: p, the pump's charge into vctrl and the\n"
    "  DAC's charge out of it, in coulombs.\n"
    "  slopes   for each table, named by its file name without folder and extension,\n"
    "           the least-squares slopes of both charges against p and the signed\n"
    "           residual dac/pump - 1; then residual_pct, the largest magnitude\n"
    "  balance  the gain code where the residual is zero, on the line through the\n"
    "           residuals of two runs at two codes\n"
    "  point    the lock deck's operating point from a parameter file: the control\n"
    "           voltage where the band runs at N.F x fref, the lead of REF at which\n"
    "           the fitted charges of a cycle at p = 0 balance at the code, and the\n"
    "           start of the cell rotation whose selection gives the mean cell's slope\n";

struct UsageError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

std::string label_of(const std::string& path)
{
    const std::size_t slash = path.find_last_of('/');
    std::string       name  = slash == std::string::npos ? path : path.substr(slash + 1);
    const std::size_t dot   = name.find_last_of('.');
    if (dot != std::string::npos && dot > 0)
        name.erase(dot);
    return name;
}

double number_of(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno     = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw UsageError(what + " is needed, not '" + text + "'");
    return value;
}

double code_of(const std::string& text)
{
    const double code = number_of(text, "a gain code from 0 to 255");
    if (!(code >= 0.0 && code <= 255.0))
        throw UsageError("a gain code from 0 to 255 is needed, not '" + text + "'");
    return code;
}

int whole_of(const std::string& text, const std::string& what)
{
    const double value = number_of(text, what);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw UsageError(what + " is needed, not '" + text + "'");
    return static_cast<int>(value);
}

int slopes(int argc, char** argv)
{
    if (argc < 3)
        throw UsageError("slopes needs at least one table");
    std::vector<std::string> labels;
    std::vector<SlopeRatio>  ratios;
    for (int i = 2; i < argc; ++i) {
        const std::string path = argv[i];
        if (!path.empty() && path[0] == '-')
            throw UsageError("unknown option " + path);
        ratios.push_back(slope_ratio(read_lock_cycles(path), path));
        labels.push_back(label_of(path));
    }

    for (std::size_t i = 0; i < ratios.size(); ++i) {
        std::printf("%s_pump_slope_c = %.6e\n", labels[i].c_str(), ratios[i].pump_slope_c);
        std::printf("%s_dac_slope_c = %.6e\n", labels[i].c_str(), ratios[i].dac_slope_c);
        std::printf("%s_residual_pct = %.4f\n", labels[i].c_str(), 100.0 * ratios[i].residual);
    }
    const std::size_t worst = worst_residual(ratios);
    std::printf("worst residual in %s\n", labels[worst].c_str());
    std::printf("residual_pct = %.4f\n", 100.0 * std::fabs(ratios[worst].residual));
    return 0;
}

int balance(int argc, char** argv)
{
    if (argc != 6)
        throw UsageError("balance needs two codes, each with its table");
    const double     code_a = code_of(argv[2]);
    const double     code_b = code_of(argv[4]);
    const SlopeRatio a      = slope_ratio(read_lock_cycles(argv[3]), argv[3]);
    const SlopeRatio b      = slope_ratio(read_lock_cycles(argv[5]), argv[5]);
    const double     code   = balanced_code(code_a, a.residual, code_b, b.residual);
    std::printf("residual_a_pct = %.4f\n", 100.0 * a.residual);
    std::printf("residual_b_pct = %.4f\n", 100.0 * b.residual);
    std::printf("balanced_code = %.2f\n", code);
    return 0;
}

int point(int argc, char** argv)
{
    if (argc != 6)
        throw UsageError("point needs a parameter file, N.F, a band and a code");
    const LoopParams params = read_params(argv[2]);
    const double     nf     = number_of(argv[3], "N.F");
    const int        band   = whole_of(argv[4], "a band number");
    const int        code   = whole_of(argv[5], "a gain code from 0 to 255");
    const LockPoint  lock   = lock_point(params, nf, band, code);
    std::printf("lock_vctrl_v = %.5f\n", lock.vctrl_v);
    std::printf("lock_lead_s = %.4e\n", lock.lead_s);
    std::printf("lock_pointer = %d\n", lock.pointer);
    std::printf("lock_cell_bias_pct = %.4f\n", 100.0 * lock.cell_bias);
    return 0;
}

}   // namespace

int main(int argc, char** argv)
{
    try {
        const std::string command = argc > 1 ? argv[1] : "";
        if (command == "slopes")
            return slopes(argc, argv);
        if (command == "balance")
            return balance(argc, argv);
        if (command == "point")
            return point(argc, argv);
        throw UsageError(command.empty() ? "a command is needed" : "unknown command " + command);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "residual: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "residual: %s\n", error.what());
        return 1;
    }
}
