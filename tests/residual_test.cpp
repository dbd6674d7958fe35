// ---------------------------------------------------------------------------
// residual_test.cpp     Tests of the residual extractor
// ---------------------------------------------------------------------------
#include "charge_residual.hpp"
#include "check.hpp"
#include "run_tool.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>

namespace {

std::string tool;
std::string cases;
std::string output;

Run run(const std::string& arguments)
{
    return run_tool(tool + " " + arguments, output + "/residual_out.txt");
}

std::string table(const std::string& name)
{
    return cases + "/lock_residual_" + name + ".txt";
}

double figure(const Run& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    CHECK(found != result.figures.end());
    return found == result.figures.end() ? NAN : found->second;
}

}   // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: residual_test TOOL CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];

    // Known slopes, with the sign kept per table
    {
        const SlopeRatio ratio = slope_ratio(read_lock_cycles(table("plus2")), "plus2");
        CHECK_NEAR(ratio.pump_slope_c, 34e-15, 1e-20);
        CHECK_NEAR(ratio.dac_slope_c, 1.02 * 34e-15, 1e-20);
        CHECK_NEAR(ratio.residual, 0.02, 1e-6);
        const SlopeRatio below = slope_ratio(read_lock_cycles(table("minus3")), "minus3");
        CHECK_NEAR(below.residual, -0.03, 1e-6);
        const SlopeRatio twice = slope_ratio(read_lock_cycles(table("double")), "double");
        CHECK_NEAR(twice.residual, 1.0, 1e-6);
    }

    // Columns read in their order: pump and DAC swapped would give -1.96 %
    {
        const Run result = run("slopes " + table("plus2"));
        CHECK(result.status == 0);
        CHECK_NEAR(figure(result, "lock_residual_plus2_residual_pct"), 2.0, 1e-3);
        CHECK_NEAR(figure(result, "residual_pct"), 2.0, 1e-3);
        const Run twice = run("slopes " + table("double"));
        CHECK_NEAR(figure(twice, "residual_pct"), 100.0, 1e-3);
    }

    // The worst is the largest magnitude, whatever its sign and place
    {
        const Run a = run("slopes " + table("plus2") + " " + table("minus3"));
        const Run b = run("slopes " + table("minus3") + " " + table("plus2"));
        const Run c = run("slopes " + table("plus3") + " " + table("minus2"));
        const Run d = run("slopes " + table("minus2") + " " + table("plus3"));
        CHECK(a.status == 0 && b.status == 0 && c.status == 0 && d.status == 0);
        CHECK_NEAR(figure(a, "residual_pct"), 3.0, 1e-3);
        CHECK_NEAR(figure(b, "residual_pct"), 3.0, 1e-3);
        CHECK_NEAR(figure(c, "residual_pct"), 3.0, 1e-3);
        CHECK_NEAR(figure(d, "residual_pct"), 3.0, 1e-3);

        std::vector<SlopeRatio> ratios(2);
        ratios[0].residual = 0.02;
        ratios[1].residual = -0.03;
        CHECK(worst_residual(ratios) == 1);
        std::swap(ratios[0], ratios[1]);
        CHECK(worst_residual(ratios) == 0);
    }

    // Balanced code on the line through two runs, in either order
    {
        CHECK_NEAR(balanced_code(128, 0.02, 160, 0.12), 121.6, 1e-9);
        CHECK_NEAR(balanced_code(160, 0.12, 128, 0.02), 121.6, 1e-9);
        const Run result = run("balance 128 " + table("plus2") + " 160 " + table("plus12"));
        CHECK(result.status == 0);
        CHECK_NEAR(figure(result, "balanced_code"), 121.6, 0.01);
        CHECK(run("balance 128 " + table("plus2") + " 128 " + table("plus12")).status != 0);
        CHECK(run("balance 128 " + table("plus2") + " 300 " + table("plus12")).status != 0);
    }

    // Lock point of the typed-in set: band 8 runs at 21.8844 x fref at
    // 0.325 V, where a cycle at p = 0 leaves 200 uA T (1 - g) + 0.4 fC
    {
        const std::string params = cases + "/typical.params";
        const double      tvco   = 1.0 / (21.8844 * 250e6);
        const Run middle = run("point " + params + " 21.8844 8 128");
        const Run strong = run("point " + params + " 21.8844 8 192");
        const Run weak   = run("point " + params + " 21.8844 8 64");
        CHECK(middle.status == 0 && strong.status == 0 && weak.status == 0);
        CHECK_NEAR(figure(middle, "lock_vctrl_v"), 0.325, 1e-5);
        CHECK_NEAR(figure(middle, "lock_lead_s"), -2e-12, 1e-15);
        CHECK_NEAR(figure(strong, "lock_lead_s"), 0.2 * tvco - 2e-12, 1e-15);
        CHECK_NEAR(figure(weak, "lock_lead_s"), -0.2 * tvco - 2e-12, 1e-15);

        CHECK_NEAR(figure(middle, "lock_pointer"), 0, 0);
        CHECK_NEAR(figure(middle, "lock_cell_bias_pct"), 0, 1e-4);

        // A strong cell raises the slope least where the deck selects it at
        // p = 0.5 alone, 2 to 8 cells after the start, since its weight there
        // (0.50) lies nearest the mean cell's (0.26). The first such start is
        // taken.
        for (const auto& [cell, start] : {std::pair{0, 23}, std::pair{12, 4}}) {
            const std::string strong_cell = output + "/strong_cell.params";
            std::ifstream     typed(params);
            std::ofstream     changed(strong_cell);
            std::string       line;
            const std::string key = "dac_th" + std::to_string(cell) + "_a ";
            while (std::getline(typed, line))
                changed << (line.rfind(key, 0) == 0 ? key + "= 4.1e-6 4.1e-6 4.1e-6" : line) << "\n";
            changed.close();
            const Run placed = run("point " + strong_cell + " 21.8844 8 128");
            CHECK(placed.status == 0);
            CHECK_NEAR(figure(placed, "lock_pointer"), start, 0);
        }

        CHECK(run("point " + params + " 30 8 128").status != 0);
        CHECK(run("point " + params + " 21.8844 16 128").status != 0);
        CHECK(run("point " + params + " 21.8844 8 300").status != 0);
        CHECK(run("point " + params + " 21.8844 8.5 128").status != 0);
        CHECK(run("point " + params + " x 8 128").status != 0);
        CHECK(run("point " + cases + "/no_such.params 21.8844 8 128").status != 0);
        CHECK(run("point " + table("plus2") + " 21.8844 8 128").status != 0);
        CHECK(run("point " + params + " 21.8844 8").status != 0);
    }

    // Missing, garbled or unusable input fails
    {
        CHECK(run("slopes " + table("garbled")).status != 0);
        CHECK(run("slopes " + table("columns")).status != 0);
        CHECK(run("slopes " + table("short")).status != 0);
        CHECK(run("slopes " + table("narrow")).status != 0);
        CHECK(run("slopes " + table("falling")).status != 0);
        CHECK(run("slopes " + table("plus2") + " " + table("garbled")).status != 0);
        CHECK(run("slopes " + cases + "/no_such_table.txt").status != 0);
        CHECK(run("slopes").status != 0);
        CHECK(run("").status != 0);
        CHECK(run("balance 128 " + table("plus2")).status != 0);

        bool thrown = false;
        try {
            parse_lock_cycles("0 1e-15 1e-15\n0.5 nan 1e-15\n1 2e-15 2e-15\n", "text");
        } catch (const ResidualError&) {
            thrown = true;
        }
        CHECK(thrown);
    }

    return check_summary("residual_test");
}
