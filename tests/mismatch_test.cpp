// ---------------------------------------------------------------------------
// mismatch_test.cpp     Tests of the seeded threshold mismatch
// ---------------------------------------------------------------------------
#include "check.hpp"
#include "device_mismatch.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

bool fails(const std::string& netlist)
{
    try {
        apply_mismatch(netlist, 1, 0.01);
    } catch (const MismatchError&) {
        return true;
    }
    return false;
}

std::string value_text(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "delvtrand=%.6e", value);
    return text;
}

int exit_status(const std::string& command)
{
    const int status = std::system((command + " > /dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

const char* const small_netlist =
    "* pair\n"
    ".subckt pair vdd vss a b\n"
    "Na a a vss vss nmos_lvt nfin=2 l=42n\n"
    "NB b a\n"
    "+ vss vss nmos_lvt nfin = 4 l=42n $ mirror\n"
    "Ra vdd a 10k\n"
    ".ends pair\n"
    "Np out in vdd vdd pmos_slvt nfin=1 l=21n\n";

}   // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: mismatch_test TOOL OUTPUT\n");
        return 2;
    }
    const std::string tool   = argv[1];
    const std::string output = argv[2];

    // The same seed and names give the same value on any machine
    CHECK_NEAR(device_draw(1, "dac", "Nc0"), 0.526042748327027, 1e-12);
    CHECK_NEAR(device_draw(1, "dac", "Nc1"), 0.069920482719358, 1e-12);
    CHECK_NEAR(device_draw(5, "cp", "Npu1"), 1.935331277181197, 1e-12);
    CHECK(device_draw(1, "DAC", "NC0") == device_draw(1, "dac", "nc0"));
    CHECK(device_draw(2, "dac", "Nc0") != device_draw(1, "dac", "Nc0"));
    CHECK(device_draw(1, "cp", "Nc0") != device_draw(1, "dac", "Nc0"));

    // Unit normal over many devices
    {
        const int count = 20000;
        double    sum = 0, squares = 0, beyond = 0;
        for (int i = 0; i < count; ++i) {
            const double x = device_draw(3, "block", "N" + std::to_string(i));
            sum += x;
            squares += x * x;
            beyond += std::fabs(x) > 1.0 ? 1 : 0;
        }
        CHECK_NEAR(sum / count, 0.0, 0.03);
        CHECK_NEAR(std::sqrt(squares / count), 1.0, 0.02);
        CHECK_NEAR(beyond / count, 0.3173, 0.01);
    }

    // Every instance gets sigma times its draw, in its subcircuit
    {
        const MismatchResult result = apply_mismatch(small_netlist, 7, 0.01);
        CHECK(result.devices == 3);
        const std::string& text = result.netlist;
        CHECK(text.find("Na a a vss vss nmos_lvt nfin=2 l=42n " + value_text(0.01 * device_draw(7, "pair", "Na"))) !=
              std::string::npos);
        CHECK(text.find("+ vss vss nmos_lvt nfin = 4 l=42n " + value_text(0.01 * device_draw(7, "pair", "NB")) +
                        " $ mirror") != std::string::npos);
        CHECK(text.find("Np out in vdd vdd pmos_slvt nfin=1 l=21n " + value_text(0.01 * device_draw(7, "", "Np"))) !=
              std::string::npos);
        CHECK(text.find("Ra vdd a 10k\n") != std::string::npos);
        CHECK(text.find("* pair\n") == 0);

        const MismatchResult doubled = apply_mismatch(small_netlist, 7, 0.02);
        CHECK_NEAR(doubled.rms_v, 2.0 * result.rms_v, 1e-12);
        const MismatchResult none = apply_mismatch(small_netlist, 7, 0.0);
        CHECK(none.rms_v == 0.0);
    }

    // Lines it cannot read fail
    CHECK(fails("M1 d g s b nch w=1u l=1u\n"));
    CHECK(fails("N1 d g s nmos_lvt nfin=2\n"));
    CHECK(fails("N1 d g s b nfin=2 l=21n\n"));
    CHECK(fails("N1 d g s b res_model r=1k\n"));
    CHECK(fails("N1 d g s b nmos_lvt nfin=2 delvtrand=0.01\n"));
    CHECK(fails("N1 d g s b nmos_lvt nfin\n"));
    CHECK(fails(".subckt a x\nN1 d g s b nmos_lvt nfin=2\n"));
    CHECK(fails("N1 d g s b nmos_lvt nfin=2\n.ends\n"));
    CHECK(fails("* no devices\nR1 a b 1k\n"));
    CHECK(fails(""));

    // Tool: files, options and failures
    {
        const std::string input = output + "/mismatch_in.sp";
        const std::string out   = output + "/mismatch_out.sp";
        std::ofstream(input) << small_netlist;
        CHECK(exit_status(tool + " --seed 7 --sigma 0.01 " + input + " " + out) == 0);
        std::ifstream     file(out);
        std::stringstream text;
        text << file.rdbuf();
        CHECK(text.str() == apply_mismatch(small_netlist, 7, 0.01).netlist);

        CHECK(exit_status(tool + " --seed 7 --sigma 0.01 " + output + "/none.sp " + out) != 0);
        CHECK(exit_status(tool + " --seed x --sigma 0.01 " + input + " " + out) != 0);
        CHECK(exit_status(tool + " --seed -1 --sigma 0.01 " + input + " " + out) != 0);
        CHECK(exit_status(tool + " --seed 7 --sigma 10mV " + input + " " + out) != 0);
        CHECK(exit_status(tool + " --seed 7 " + input + " " + out) != 0);
        std::ofstream(input) << "M1 d g s b nch w=1u l=1u\n";
        CHECK(exit_status(tool + " --seed 7 --sigma 0.01 " + input + " " + out) != 0);
    }

    return check_summary("mismatch_test");
}
