// ---------------------------------------------------------------------------
// band_margin_test.cpp     Tests of the band temperature margin
// ---------------------------------------------------------------------------
#include "band_margin.hpp"
#include "check.hpp"
#include "run_tool.hpp"

#include <cstdlib>
#include <fstream>
#include <string>

namespace {

std::string tool;
std::string cases;
std::string output;

Run run(const std::string& arguments)
{
    return run_tool(tool + " " + arguments, output + "/bandmargin_out.txt");
}

std::string table(const std::string& name)
{
    return cases + "/band_margin_" + name + ".txt";
}

const std::string ripple      = "--ripple 6.4e9 0.037 0.013 ";
const std::string one_target  = "--targets 6.4e9 6.4e9 25e6 ";

}   // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: band_margin_test BANDMARGIN CASES OUTPUT\n");
        return 2;
    }
    tool   = argv[1];
    cases  = argv[2];
    output = argv[3];

    // ---------------------------------------------------------------------
    // Curves
    // ---------------------------------------------------------------------
    // Band 8 of the cold table runs 6.5 GHz at 0.325 V with 2 GHz/V, and
    // the hot one 6.35 GHz with 1 GHz/V.
    const TuningTable cold = read_tuning_table(table("cold"));
    const TuningTable hot  = read_tuning_table(table("hot"));
    CHECK_NEAR(cold.temp_c, -40, 0);
    CHECK_NEAR(band_frequency(cold.bands[8], 0.275), 6.4e9, 1);
    CHECK_NEAR(band_vctrl(cold.bands[8], 6.4e9), 0.275, 1e-12);
    CHECK_NEAR(band_vctrl(hot.bands[8], 6.4e9), 0.375, 1e-12);
    CHECK_NEAR(band_vctrl(cold.bands[8], 6.9e9), 0.525, 1e-12);

    // ---------------------------------------------------------------------
    // Band search
    // ---------------------------------------------------------------------
    // At 6.4 GHz a count is 50 MHz. Cold, band 8 counts 130 and band 7 124,
    // so the search ends in 7 and keeps its neighbour 8. Hot, band 8 counts
    // 127 and its neighbour 9 counts 133, so 8 stays.
    SearchSettings settings;
    CHECK(searched_bands(cold, 6.4e9, settings) == std::set<int>{8});
    CHECK(searched_bands(hot, 6.4e9, settings) == std::set<int>{8});

    // Bands 7 and 8 lie 2.5 counts either side, so either can win by the
    // start phase
    const TuningTable   halfway = read_tuning_table(table("halfway"));
    const std::set<int> either{7, 8};
    CHECK(searched_bands(halfway, 6.4e9, settings) == either);

    // ---------------------------------------------------------------------
    // Ripple excursions, interpolated in frequency in either order
    // ---------------------------------------------------------------------
    const std::vector<RipplePoint> rising{{5.0e9, 0.040, 0.010}, {6.5e9, 0.030, 0.020}};
    const std::vector<RipplePoint> falling{{6.5e9, 0.030, 0.020}, {5.0e9, 0.040, 0.010}};
    CHECK_NEAR(ripple_at(rising, 5.75e9).up_v, 0.035, 1e-12);
    CHECK_NEAR(ripple_at(falling, 5.75e9).down_v, 0.015, 1e-12);
    CHECK_NEAR(ripple_at(rising, 4.0e9).up_v, 0.040, 1e-12);
    CHECK_NEAR(ripple_at(falling, 7.0e9).down_v, 0.020, 1e-12);

    // ---------------------------------------------------------------------
    // Margins, worst over both search temperatures
    // ---------------------------------------------------------------------
    // The window less the ripple is 0.213 to 0.413 V. Band 8 sits at 0.275 V
    // cold and 0.375 V hot, 38 mV from the top.
    Window window;
    window.ripple = {{6.4e9, 0.037, 0.013}};
    const std::vector<double> target{6.4e9};
    const Margin known = worst_margin(cold, hot, target, settings, window);
    CHECK_NEAR(known.margin_v, 0.038, 1e-9);
    CHECK(known.band == 8);
    CHECK_NEAR(known.at_temp_c, 100, 0);
    CHECK_NEAR(known.vctrl_v, 0.375, 1e-9);

    // Searched cold, band 8 runs 6.2 GHz at 0.325 V late and needs 0.425 V,
    // 12 mV over. Searched late, band 9 is chosen and needs 0.125 V cold,
    // 88 mV under. Either order of the tables gives the worse.
    const TuningTable late = read_tuning_table(table("late"));
    const Margin      forward  = worst_margin_one_way(cold, late, target, settings, window);
    const Margin      backward = worst_margin_one_way(late, cold, target, settings, window);
    CHECK_NEAR(forward.margin_v, -0.012, 1e-9);
    CHECK(forward.band == 8);
    CHECK_NEAR(backward.margin_v, -0.088, 1e-9);
    CHECK(backward.band == 9);
    CHECK_NEAR(worst_margin(cold, late, target, settings, window).margin_v, -0.088, 1e-9);
    CHECK_NEAR(worst_margin(late, cold, target, settings, window).margin_v, -0.088, 1e-9);
    CHECK_NEAR(worst_margin(late, cold, target, settings, window).search_temp_c, 100, 0);

    // ---------------------------------------------------------------------
    // Tool
    // ---------------------------------------------------------------------
    Run both = run(ripple + one_target + table("cold") + " " + table("late"));
    CHECK(both.status == 0);
    CHECK_NEAR(both.figures["window_margin_mv"], -88, 1e-3);
    CHECK_NEAR(both.figures["worst_band"], 9, 0);
    CHECK_NEAR(both.figures["worst_search_temp_c"], 100, 0);
    CHECK_NEAR(both.figures["worst_at_temp_c"], -40, 0);
    CHECK_NEAR(both.figures["margin_searched_cold_mv"], -12, 1e-3);
    CHECK_NEAR(both.figures["margin_searched_hot_mv"], -88, 1e-3);

    Run swapped = run(ripple + one_target + table("late") + " " + table("cold"));
    CHECK(swapped.status == 0);
    CHECK_NEAR(swapped.figures["window_margin_mv"], -88, 1e-3);
    CHECK_NEAR(swapped.figures["margin_searched_cold_mv"], -12, 1e-3);

    Run known_run = run(ripple + one_target + table("cold") + " " + table("hot"));
    CHECK(known_run.status == 0);
    CHECK_NEAR(known_run.figures["window_margin_mv"], 38, 1e-3);
    CHECK_NEAR(known_run.figures["worst_target_ghz"], 6.4, 1e-9);

    Run spread = run("--ripple 6.8e9 0.027 0.013 --ripple 6.0e9 0.047 0.013 " + one_target +
                     table("cold") + " " + table("hot"));
    CHECK(spread.status == 0);
    CHECK_NEAR(spread.figures["window_margin_mv"], 38, 1e-3);

    // The full sweep reaches targets no band can hold
    Run sweep = run(ripple + table("cold") + " " + table("hot"));
    CHECK(sweep.status == 0);
    CHECK_NEAR(sweep.figures["targets"], 61, 0);
    CHECK(sweep.figures["window_margin_mv"] < 38);

    // Bands the search can choose, for the runs of the second pass
    const std::string chosen_path = output + "/bandmargin_chosen.txt";
    const std::string chosen_command = tool + " --chosen " + one_target + table("cold") + " " +
                                       table("late") + " > " + chosen_path;
    CHECK(std::system(chosen_command.c_str()) == 0);
    std::ifstream chosen_file(chosen_path);
    std::string   chosen_line;
    std::getline(chosen_file, chosen_line);
    CHECK(chosen_line == "chosen 8 9");

    // Each temperature searched at its own voltage. Late at 0.375 V, band 8
    // counts 126 and band 9 132, so 8 is chosen and sits 12 mV over cold.
    // Cold at 0.375 V, band 7 is chosen and needs 0.575 V late.
    Run hot_only = run(ripple + one_target + "--search-hot 0.375 " + table("cold") + " " +
                       table("late"));
    CHECK(hot_only.status == 0);
    CHECK_NEAR(hot_only.figures["margin_searched_hot_mv"], -12, 1e-3);
    CHECK_NEAR(hot_only.figures["margin_searched_cold_mv"], -12, 1e-3);
    CHECK_NEAR(hot_only.figures["window_margin_mv"], -12, 1e-3);

    Run cold_only = run(ripple + one_target + "--search-cold 0.375 " + table("late") + " " +
                        table("cold"));
    CHECK(cold_only.status == 0);
    CHECK_NEAR(cold_only.figures["margin_searched_cold_mv"], -162, 1e-3);
    CHECK_NEAR(cold_only.figures["margin_searched_hot_mv"], -88, 1e-3);
    CHECK_NEAR(cold_only.figures["worst_band"], 7, 0);
    CHECK_NEAR(cold_only.figures["worst_search_temp_c"], -40, 0);

    const std::string hot_chosen_command = tool + " --chosen --search-hot 0.375 " + one_target +
                                           table("cold") + " " + table("late") + " > " +
                                           chosen_path;
    CHECK(std::system(hot_chosen_command.c_str()) == 0);
    std::ifstream hot_chosen_file(chosen_path);
    std::getline(hot_chosen_file, chosen_line);
    CHECK(chosen_line == "chosen 8");
    CHECK(run(ripple + "--search-hot x " + table("cold") + " " + table("hot")).status != 0);
    CHECK(run(ripple + "--search-cold " + table("cold") + " " + table("hot")).status != 0);

    // A chosen band needs its curve, while the others may hold one point
    CHECK(run(ripple + one_target + table("cold") + " " + table("sparse")).status == 0);
    CHECK(run(ripple + one_target + table("cold") + " " + table("thin")).status != 0);

    // ---------------------------------------------------------------------
    // Missing or garbled input fails
    // ---------------------------------------------------------------------
    CHECK(run(ripple + table("cold") + " " + table("absent")).status != 0);
    CHECK(run(ripple + table("cold") + " " + table("garbled")).status != 0);
    CHECK(run(ripple + table("cold") + " " + table("missing")).status != 0);
    CHECK(run(ripple + table("cold") + " " + table("falling")).status != 0);
    CHECK(run(ripple + table("cold") + " " + table("notemp")).status != 0);
    CHECK(run(ripple + table("cold") + " " + table("cold")).status != 0);
    CHECK(run(ripple + table("cold")).status != 0);
    CHECK(run(table("cold") + " " + table("hot")).status != 0);
    CHECK(run("--ripple 6.4e9 0.037 " + table("cold") + " " + table("hot")).status != 0);
    CHECK(run(ripple + "--count x " + table("cold") + " " + table("hot")).status != 0);

    return check_summary("band_margin_test");
}
