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
    // Spread
    // ---------------------------------------------------------------------
    // A 2 % spread below 6.4 GHz searches at 6.336 GHz and holds at 6.4 and
    // 6.272 GHz.
    CHECK_NEAR(search_hz(6.4e9, 20000), 6.336e9, 1e-3);
    const std::vector<double> ends = spread_ends_hz(6.4e9, 20000);
    CHECK(ends.size() == 2);
    CHECK_NEAR(ends.at(0), 6.4e9, 1e-3);
    CHECK_NEAR(ends.at(1), 6.272e9, 1e-3);
    CHECK(spread_ends_hz(6.4e9, 0).size() == 1);
    CHECK_NEAR(search_hz(6.4e9, 0), 6.4e9, 0);

    // Cold, band 8 counts 125 at 6.4 GHz and band 9 130, so 9 is chosen
    // without the spread. At 6.336 GHz they count 126 or 127 and 131 or 132,
    // so 8 is chosen. Hot, band 9 wins at both. Window less ripple 0.213 to
    // 0.413 V as above.
    const TuningTable spread_cold = read_tuning_table(table("spread_cold"));
    const TuningTable spread_hot  = read_tuning_table(table("spread_hot"));
    CHECK(searched_bands(spread_cold, 6.4e9, settings) == std::set<int>{9});
    CHECK(searched_bands(spread_cold, 6.336e9, settings) == std::set<int>{8});
    CHECK(searched_bands(spread_hot, 6.336e9, settings) == std::set<int>{9});
    CHECK(chosen_bands(spread_cold, spread_hot, target, settings, 20000) == (std::set<int>{8, 9}));
    CHECK(chosen_bands(spread_cold, spread_hot, target, settings) == std::set<int>{9});

    // Without the spread band 9 sits at 0.275 V cold, 62 mV above the bottom
    const Margin plain = worst_margin(spread_cold, spread_hot, target, settings, window);
    CHECK_NEAR(plain.margin_v, 0.062, 1e-9);
    CHECK(plain.band == 9);

    // Searched cold, band 8 needs 0.575 V hot at the top, 162 mV over.
    // Searched hot, band 9 needs 0.197 V hot at the bottom, 16 mV under,
    // while its top end sits inside. The least of both wins in either order.
    const Margin cold_first = worst_margin_one_way(spread_cold, spread_hot, target, settings, window, 20000);
    CHECK_NEAR(cold_first.margin_v, -0.162, 1e-9);
    CHECK(cold_first.band == 8);
    CHECK_NEAR(cold_first.freq_hz, 6.4e9, 1e-3);
    CHECK_NEAR(cold_first.at_temp_c, 100, 0);
    CHECK_NEAR(cold_first.vctrl_v, 0.575, 1e-9);
    const Margin hot_first = worst_margin_one_way(spread_hot, spread_cold, target, settings, window, 20000);
    CHECK_NEAR(hot_first.margin_v, -0.016, 1e-9);
    CHECK(hot_first.band == 9);
    CHECK_NEAR(hot_first.freq_hz, 6.272e9, 1e-3);
    CHECK_NEAR(hot_first.target_hz, 6.4e9, 1e-3);
    CHECK_NEAR(hot_first.at_temp_c, 100, 0);
    CHECK_NEAR(hot_first.vctrl_v, 0.197, 1e-9);
    CHECK_NEAR(worst_margin(spread_cold, spread_hot, target, settings, window, 20000).margin_v, -0.162, 1e-9);
    CHECK_NEAR(worst_margin(spread_hot, spread_cold, target, settings, window, 20000).margin_v, -0.162, 1e-9);

    const std::string spread_tables = table("spread_cold") + " " + table("spread_hot");
    const std::string spread_swapped = table("spread_hot") + " " + table("spread_cold");
    Run spread_run = run(ripple + one_target + "--spread 20000 " + spread_tables);
    CHECK(spread_run.status == 0);
    CHECK_NEAR(spread_run.figures["window_margin_mv"], -162, 1e-3);
    CHECK_NEAR(spread_run.figures["worst_freq_ghz"], 6.4, 1e-9);
    CHECK_NEAR(spread_run.figures["margin_searched_hot_mv"], -16, 1e-3);
    CHECK_NEAR(spread_run.figures["spread_ppm"], 20000, 0);
    Run spread_back = run(ripple + one_target + "--spread 20000 " + spread_swapped);
    CHECK(spread_back.status == 0);
    CHECK_NEAR(spread_back.figures["window_margin_mv"], -162, 1e-3);
    CHECK_NEAR(spread_back.figures["margin_searched_cold_mv"], -162, 1e-3);
    CHECK_NEAR(spread_back.figures["margin_searched_hot_mv"], -16, 1e-3);
    Run spread_none = run(ripple + one_target + spread_tables);
    CHECK(spread_none.status == 0);
    CHECK_NEAR(spread_none.figures["window_margin_mv"], 62, 1e-3);
    CHECK_NEAR(spread_none.figures["spread_ppm"], 0, 0);

    const std::string spread_chosen_command = tool + " --chosen --spread 20000 " + one_target +
                                              spread_tables + " > " + chosen_path;
    CHECK(std::system(spread_chosen_command.c_str()) == 0);
    std::ifstream spread_chosen_file(chosen_path);
    std::getline(spread_chosen_file, chosen_line);
    CHECK(chosen_line == "chosen 8 9");

    CHECK(run(ripple + "--spread " + spread_tables).status != 0);
    CHECK(run(ripple + "--spread x " + spread_tables).status != 0);
    CHECK(run(ripple + "--spread -5000 " + spread_tables).status != 0);
    CHECK(run(ripple + "--spread 200000 " + spread_tables).status != 0);
    bool refused = false;
    try {
        search_hz(6.4e9, -1);
    } catch (const BandMarginError&) {
        refused = true;
    }
    CHECK(refused);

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
