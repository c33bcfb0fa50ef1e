// ----------------------------------------------------------------------------
// test_leakage_gmin.cpp    Leakage at the method's gmin against a converged gmin
// ----------------------------------------------------------------------------
// ngspice adds gmin across every junction of every device. Each state's
// leakage, as the characteriser's own session and measurement give it at the
// method's gmin, must lie within the mission's 5% of the same session at a
// gmin so small that no state's figure moves any more.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <future>
#include <map>
#include <string>
#include <vector>

#include "check/receiver.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "measure/measure.hpp"
#include "scratch.hpp"
#include "spice/session.hpp"

namespace fs = std::filesystem;

namespace {

// Far below the method's gmin. In a run of the leakage sessions at 21542e3, every
// state of the six cells at the six corners and at tt_027C_1v80_rbb0v60 lay
// within 0.01% of its figure at 1e-21 from gmin 1e-19 down, and within 0.04%
// at 1e-18.
constexpr double converged_gmin = 1e-21;
constexpr double bound_pct      = 5.0;

// Watts of every leakage state at every corner of the context, by corner, in
// the order of flow::leakage_states, from the characteriser's session and
// measurement with every block at gmin
std::map<std::string, std::vector<double>> state_powers(const flowell::flow::CellContext& context, double gmin,
                                                        const fs::path& folder)
{
    flowell::spice::SessionPlan plan = flowell::flow::leakage_session(context);
    for (auto& block : plan.blocks)
        block.fields["gmin"] = flowell::format_spice(gmin);
    std::string log_name;
    auto        log    = flowell::spice::run_uncached(plan, folder, log_name);
    auto        blocks = flowell::check::checked_blocks(plan, log, log_name);

    auto                                       states = flowell::flow::leakage_states(context.cell);
    const flowell::liberty::Pin&               output = *context.cell.outputs().front();
    std::map<std::string, std::vector<double>> powers;
    for (const auto& corner : context.config.corners) {
        const auto& block = blocks.at(corner.name);
        double      swing = flowell::flow::pin_voltage(corner, output.related_power_pin);
        for (size_t k = 0; k < states.size(); ++k)
            powers[corner.name].push_back(flowell::measure::leakage_power(
                block.points.at("state" + std::to_string(k)), states[k].outputs.at(output.name), swing));
    }
    return powers;
}

// Every state of the cell at every corner of config: the method's gmin
// against converged_gmin, both runs at once
void expect_converged(const flowell::Config& config, const std::string& cell)
{
    flowell::test::ScratchFolder scratch;
    flowell::liberty::KitHeader  kit     = flowell::liberty::KitHeader::read(config.kit_header);
    flowell::flow::CellContext   context = flowell::flow::make_context(config, kit, cell, "decks");

    auto at_method    = std::async(std::launch::async, state_powers, std::cref(context),
                                   config.method.leakage_gmin, scratch.path() / "method");
    auto at_converged = std::async(std::launch::async, state_powers, std::cref(context), converged_gmin,
                                   scratch.path() / "converged");
    auto written   = at_method.get();
    auto converged = at_converged.get();

    auto states = flowell::flow::leakage_states(context.cell);
    for (const auto& corner : config.corners)
        for (size_t k = 0; k < states.size(); ++k) {
            double value     = written.at(corner.name).at(k);
            double reference = converged.at(corner.name).at(k);
            double error_pct = 100 * std::abs(value / reference - 1);
            EXPECT_LE(error_pct, bound_pct)
                << cell << " " << corner.name << " " << states[k].when << ": " << value * 1e12 << " pW at gmin "
                << flowell::format_spice(config.method.leakage_gmin) << ", " << reference * 1e12 << " pW at "
                << flowell::format_spice(converged_gmin);
        }
}

}  // namespace

// The smallest state of the six cells, at 27 C with 0.60 V of bias, where
// gmin's share of its leakage is the greatest of the settings run so far
TEST(LeakageGminNgspice, InverterWithItsInputLowAt0v60)
{
    flowell::Config config = flowell::read_config("config/flowell.toml");
    flowell::Corner corner;
    corner.name        = "tt_027C_1v80_rbb0v60";
    corner.process     = "tt";
    corner.temperature = 27;
    corner.vpwr        = 1.8;
    corner.vrbb        = 0.6;
    config.corners     = {corner};
    expect_converged(config, "sky130_fd_sc_hd__lpflow_clkinvkapwr_4");
}

// Every state of every cell at every configured corner
TEST(LeakageGminNgspice, EveryCellAtEveryCorner)
{
    flowell::Config config = flowell::read_config("config/flowell.toml");
    for (const auto& cell : config.cells)
        expect_converged(config, cell);
}
