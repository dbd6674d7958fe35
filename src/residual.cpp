// ---------------------------------------------------------------------------
// residual.cpp     Residual mismatch and balanced code from lock cycles
// ---------------------------------------------------------------------------
#include "charge_residual.hpp"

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
    "\n"
    "  A table holds one lock cycle a line: p, the pump's charge into vctrl and the\n"
    "  DAC's charge out of it, in coulombs.\n"
    "  slopes   for each table, named by its file name without folder and extension,\n"
    "           the least-squares slopes of both charges against p and the signed\n"
    "           residual dac/pump - 1; then residual_pct, the largest magnitude\n"
    "  balance  the gain code where the residual is zero, on the line through the\n"
    "           residuals of two runs at two codes\n";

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

double code_of(const std::string& text)
{
    char* end = nullptr;
    errno     = 0;
    const double code = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !(code >= 0.0 && code <= 255.0))
        throw UsageError("a gain code from 0 to 255 is needed, not '" + text + "'");
    return code;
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

}   // namespace

int main(int argc, char** argv)
{
    try {
        const std::string command = argc > 1 ? argv[1] : "";
        if (command == "slopes")
            return slopes(argc, argv);
        if (command == "balance")
            return balance(argc, argv);
        throw UsageError(command.empty() ? "a command is needed" : "unknown command " + command);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "residual: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "residual: %s\n", error.what());
        return 1;
    }
}
