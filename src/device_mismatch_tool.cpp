// ---------------------------------------------------------------------------
// device_mismatch_tool.cpp     Seeded threshold mismatch for a netlist
// ---------------------------------------------------------------------------
#include "device_mismatch.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

namespace {

const char* const usage =
    "usage: mismatch --seed N --sigma V IN OUT\n"
    "\n"
    "  Copies the netlist IN to OUT with delvtrand, normal with the given sigma in\n"
    "  volts, on every BSIM-CMG instance. A positive delvtrand lowers the magnitude\n"
    "  of the threshold. Prints the count, mean and rms of the values.\n";

struct UsageError : std::runtime_error
{
    using std::runtime_error::runtime_error;
};

std::string read_all(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

}   // namespace

int main(int argc, char** argv)
{
    try {
        std::string seed_text, sigma_text, input, output;
        for (int i = 1; i < argc; ++i) {
            const std::string word = argv[i];
            if (word == "--seed" || word == "--sigma") {
                if (i + 1 == argc)
                    throw UsageError(word + " needs a value");
                std::string& target = word == "--seed" ? seed_text : sigma_text;
                if (!target.empty())
                    throw UsageError(word + " is given twice");
                target = argv[++i];
            } else if (word.size() > 1 && word[0] == '-') {
                throw UsageError("unknown option " + word);
            } else if (input.empty()) {
                input = word;
            } else if (output.empty()) {
                output = word;
            } else {
                throw UsageError("one input and one output file are taken");
            }
        }
        if (seed_text.empty() || sigma_text.empty() || output.empty())
            throw UsageError("--seed, --sigma, an input and an output are needed");

        char* end = nullptr;
        errno     = 0;
        const unsigned long seed = std::strtoul(seed_text.c_str(), &end, 10);
        if (*end != '\0' || errno != 0 || seed_text[0] == '-' || seed > 0xffffffffUL)
            throw UsageError("--seed needs a whole number from 0 to 2^32 - 1, not '" + seed_text + "'");
        end   = nullptr;
        errno = 0;
        const double sigma = std::strtod(sigma_text.c_str(), &end);
        if (*end != '\0' || errno != 0 || !std::isfinite(sigma) || sigma < 0.0 || sigma > 0.2)
            throw UsageError("--sigma needs a value from 0 to 0.2 V, not '" + sigma_text + "'");

        const MismatchResult result =
            apply_mismatch(read_all(input), static_cast<std::uint32_t>(seed), sigma);
        std::ofstream file(output, std::ios::binary);
        file << result.netlist;
        file.close();
        if (!file)
            throw std::runtime_error(output + ": write error");

        std::printf("mismatch_devices = %d\n", result.devices);
        std::printf("mismatch_mean_v = %.6e\n", result.mean_v);
        std::printf("mismatch_rms_v = %.6e\n", result.rms_v);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "mismatch: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mismatch: %s\n", error.what());
        return 1;
    }
}
