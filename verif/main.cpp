// ---------------------------------------------------------------------------
// main.cpp       Logic bench closed around the loop model
// ---------------------------------------------------------------------------
#include "cases.hpp"

#include <cstdio>
#include <cstring>
#include <string>
#include <vector>

namespace {

const char* const usage =
    "usage: logicbench PARAMS [--list] [CASE ...]\n"
    "Runs every case, or those named, and prints one line a case, then cases and failures.\n";

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || argv[1][0] == '-') {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        Bench bench(read_params(argv[1]));
        add_start_cases(bench);
        add_register_cases(bench);
        add_trim_cases(bench);
        add_requant_cases(bench);

        std::vector<std::string> only;
        for (int i = 2; i < argc; ++i) {
            if (std::strcmp(argv[i], "--list") == 0) {
                for (const std::string& name : bench.names())
                    std::printf("%s\n", name.c_str());
                return 0;
            }
            only.push_back(argv[i]);
        }
        bench.run(only);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logicbench: %s\n", error.what());
        return 1;
    }
}
