// ----------------------------------------------------------------------------
// test_tail.cpp    Tails started from the window's end
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "fit/grid.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "measure/measure.hpp"
#include "scratch.hpp"
#include "spice/records.hpp"
#include "spice/runner.hpp"
#include "spice/session.hpp"
#include "spice/template.hpp"

using flowell::measure::compare_tail;

namespace {

// ----------------------------------------------------------------------------
// A capacitor released through a resistor
// ----------------------------------------------------------------------------

constexpr double resistance  = 1e6;
constexpr double capacitance = 1e-12;
constexpr double tau         = resistance * capacitance;

// The record of the tail of c1 released at v0 towards the supply at v1
flowell::spice::Record released_capacitor(const flowell::test::ScratchFolder& scratch, double v0, double v1)
{
    auto config = flowell::read_config("config/flowell.toml");
    flowell::spice::Fields fields = flowell::flow::end_tail_fields("decks", {"n", "m"}, config.method);
    for (const auto& [name, value] : flowell::flow::tail_fields(config.method, config.method.steps_per_window,
                                                                config.method.tail_ratio))
        fields[name] = value;
    fields["vpwr"]        = flowell::format_spice(v1);
    fields["kapwr"]       = "0";
    fields["vgnd"]        = "0";
    fields["vpb"]         = "0";
    fields["vnb"]         = "0";
    fields["resistance"]  = flowell::format_spice(resistance);
    fields["capacitance"] = flowell::format_spice(capacitance);
    fields["step"]        = "1e-12";
    fields["window"]      = "1e-9";
    fields["v0"]          = flowell::format_spice(v0);
    fields["tau"]         = flowell::format_spice(tau);
    fields["settle_band"] = "0.009";
    fields["pin_node"]    = "n";

    auto deck = flowell::spice::Template::load("tests/cases/tail/rc.sp").render("title", fields);
    auto run  = flowell::spice::run_ngspice(scratch.path(), "rc.sp", deck);
    auto log  = flowell::spice::parse_log(run.log);
    EXPECT_TRUE(log.finished) << run.log;
    EXPECT_TRUE(log.errors.empty()) << run.log;
    if (log.records.size() != 1)
        throw flowell::Error("the released capacitor printed no record:\n" + run.log);
    return log.records.front();
}

void expect_release(double v0, double v1)
{
    flowell::test::ScratchFolder scratch;
    auto record = released_capacitor(scratch, v0, v1);

    // the source gives the capacitor v1 C (v1 - v0)
    double energy = v1 * capacitance * (v1 - v0);
    EXPECT_EQ(record.value("tail_failed"), 0);
    EXPECT_NEAR(record.value("e_tail"), energy, 0.002 * std::abs(energy)) << record.text();

    // exp(-t / RC) from v0, one time constant on
    double at_tau = v1 + (v0 - v1) * std::exp(-1.0);
    EXPECT_NEAR(record.value("v_tau"), at_tau, 0.001 * std::abs(v1 - v0)) << record.text();

    // the clamp held v0 at the release; settled 9 mV from v1 by 10 us, so a
    // decade on; the marks count from the edge's start, a window before
    EXPECT_LT(record.value("tail_off"), 1e-4) << record.text();
    EXPECT_DOUBLE_EQ(record.value("t_settled"), 1e-4) << record.text();
    EXPECT_NEAR(record.value("v_final"), v1, 1e-6) << record.text();
}

// ----------------------------------------------------------------------------
// The kit's isolation cells
// ----------------------------------------------------------------------------

// e_tail by block and point of a session
std::map<std::string, double> tail_energies(const flowell::spice::SessionPlan& plan,
                                            const std::filesystem::path& folder)
{
    std::string log_path;
    auto        log = flowell::spice::run_uncached(plan, folder, log_path);
    std::map<std::string, double> energies;
    for (const auto& record : log.records) {
        EXPECT_EQ(record.status, "ok") << log_path << ": " << record.text();
        if (record.status == "ok")
            energies[record.block + " " + record.id] = record.value("e_tail");
    }
    return energies;
}

// The middle grid point of every arc of the cell that is not written first,
// and the fastest, lightest point, where the tails of the arcs whose middle
// point settles within the window lie, at every corner and on both edges:
// each tail from the window's end within 1% of the tail energy of a run of
// the whole edge out to the tail's end (the one-run path of a written point),
// and a point with a tail in one run has one in the other. The tails of the
// edges named run at every corner (p0 is the middle point, p1 the other).
void expect_tails_agree(const std::string& cell, const std::vector<std::string>& edges)
{
    flowell::test::ScratchFolder scratch;
    auto config  = flowell::read_config("config/flowell.toml");
    auto kit     = flowell::liberty::KitHeader::read(config.kit_header);
    auto context = flowell::flow::make_context(config, kit, cell, "decks");
    auto grid    = flowell::fit::read_grid("config/grids/" + cell + ".toml");
    std::vector<flowell::flow::TablePoint> points = {
        {grid.index_1[grid.index_1.size() / 2], grid.index_2[grid.index_2.size() / 2]},
        {grid.index_1.front(), grid.index_2.front()}};

    std::map<std::string, size_t> tailed;    // corners by arc and point
    double                        worst = 0;
    std::string                   worst_at;
    for (const auto& arc : flowell::flow::cell_arcs(context.cell)) {
        if (arc.enable_arc())
            continue;
        auto from_end = flowell::flow::timing_session(context, arc, points);
        auto whole    = from_end;
        for (auto& block : whole.blocks)
            for (auto& point : block.points)
                point.fields["one_run"] = "1";
        auto ends   = tail_energies(from_end, scratch.path() / (from_end.name + "_end"));
        auto wholes = tail_energies(whole, scratch.path() / (from_end.name + "_whole"));
        ASSERT_EQ(ends.size(), 2u * 2u * config.corners.size()) << from_end.name;
        ASSERT_EQ(wholes.size(), ends.size()) << from_end.name;

        for (const auto& [point, energy] : ends) {
            std::string where = cell + " " + arc.name() + " " + point;
            ASSERT_EQ(wholes.count(point), 1u) << where;
            EXPECT_EQ(energy != 0, wholes[point] != 0) << where << ": " << energy << " against " << wholes[point];
            if (energy == 0 || wholes[point] == 0)
                continue;
            auto comparison = compare_tail(energy, wholes[point]);
            EXPECT_TRUE(comparison.pass) << where << ": " << energy << " J against " << wholes[point] << " J, "
                                         << comparison.error_pct << "%";
            if (comparison.error_pct >= worst) {
                worst    = comparison.error_pct;
                worst_at = where;
            }
            ++tailed[arc.name() + " " + point.substr(point.find(' ') + 1)];
        }
    }

    for (const auto& edge : edges)
        EXPECT_EQ(tailed[edge], config.corners.size()) << cell << " " << edge;
    size_t compared = 0;
    for (const auto& [edge, corners] : tailed)
        compared += corners;
    std::cout << cell << ": " << compared << " tails compared, the worst " << worst << "% at " << worst_at << "\n";
}

}  // namespace

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

TEST(TailComparison, JustPastTheBoundFailsEitherWay)
{
    EXPECT_FALSE(compare_tail(1.0101e-16, 1e-16).pass);
    EXPECT_FALSE(compare_tail(0.9899e-16, 1e-16).pass);
    EXPECT_NEAR(compare_tail(1.0101e-16, 1e-16).error_pct, 1.01, 1e-9);
}

TEST(TailComparison, JustWithinTheBoundPassesEitherWay)
{
    EXPECT_TRUE(compare_tail(1.0099e-16, 1e-16).pass);
    EXPECT_TRUE(compare_tail(0.9901e-16, 1e-16).pass);
    EXPECT_TRUE(compare_tail(-1.0099e-16, -1e-16).pass);
}

TEST(TailComparison, OppositeSignsFail)
{
    EXPECT_FALSE(compare_tail(-1e-16, 1e-16).pass);
}

TEST(TailComparison, EnergyThatIsNotANumberFails)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(compare_tail(nan, 1e-16), flowell::Error);
    EXPECT_THROW(compare_tail(1e-16, nan), flowell::Error);
    EXPECT_THROW(compare_tail(1e-16, std::numeric_limits<double>::infinity()), flowell::Error);
}

TEST(TailComparison, WholeRunWithoutTailEnergyFails)
{
    EXPECT_THROW(compare_tail(1e-16, 0.0), flowell::Error);
}

// ----------------------------------------------------------------------------
// Hand case through ngspice
// ----------------------------------------------------------------------------

TEST(TailFromEndNgspice, CapacitorChargedThroughAResistor)
{
    expect_release(0.6, 1.8);
}

TEST(TailFromEndNgspice, CapacitorDischargedThroughAResistor)
{
    expect_release(1.8, 0.6);
}

// ----------------------------------------------------------------------------
// Kit cells through ngspice
// ----------------------------------------------------------------------------

TEST(TailFromEndNgspice, AgreesWithTheWholeRunOnIsobufsrc2)
{
    expect_tails_agree("sky130_fd_sc_hd__lpflow_isobufsrc_2", {"SLEEP>X p0_fall"});
}

TEST(TailFromEndNgspice, AgreesWithTheWholeRunOnInputiso1p1)
{
    expect_tails_agree("sky130_fd_sc_hd__lpflow_inputiso1p_1", {"SLEEP>X p0_rise", "SLEEP>X p1_fall", "A>X p1_fall"});
}

TEST(TailFromEndNgspice, AgreesWithTheWholeRunOnTheLatchsDataArc)
{
    expect_tails_agree("sky130_fd_sc_hd__lpflow_inputisolatch_1", {"D>Q p0_rise", "D>Q p0_fall"});
}
