// ----------------------------------------------------------------------------
// playback.cpp    CCS vectors replayed into their loads
// ----------------------------------------------------------------------------
#include "check/playback.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <tuple>

#include <fmt/format.h>

#include "check/leakage.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "fit/table.hpp"
#include "flow/arcs.hpp"
#include "flow/plan.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"
#include "liberty/writer.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

using liberty::Group;

namespace {

// Print steps a playback window; the print step is also the largest time step
constexpr double playback_steps = 4000.0;

// The current steps to and from zero over this share of the vector's shortest interval
constexpr double playback_edge_share = 1e-3;

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

std::string point_text(const VectorPlace& place)
{
    return "slew " + format_value(place.slew) + " load " + format_value(place.load);
}

std::string picoseconds(double seconds)
{
    return fmt::format("{:.4g} ps", seconds * 1e12);
}

}  // namespace

// ----------------------------------------------------------------------------
// One vector
// ----------------------------------------------------------------------------

bool VectorResult::delay_pass() const
{
    return crossed && std::abs(delay_error()) <= delay_bound;
}

bool VectorResult::charge_pass() const
{
    return charge_error_pct <= playback_charge_pct;
}

VectorResult judge_vector(const VectorPlace& place, const PlayedVector& played, double delay_liberty,
                          double reference_time, double charge_target)
{
    std::string where = place.corner + " " + place.arc + " " + edge_name(place.rising) + " " + point_text(place);
    if (!std::isfinite(delay_liberty) || !std::isfinite(reference_time))
        throw Error(where + ": the written delay or reference_time is not a number");
    if (!std::isfinite(charge_target) || charge_target == 0)
        throw Error(where + ": C·ΔV is " + format_value(charge_target) + ", which can't be compared");
    if (!std::isfinite(played.charge) || (played.crossed && !std::isfinite(played.t_mid)))
        throw Error(where + ": the played charge or crossing is not a number");

    VectorResult result;
    result.place            = place;
    result.crossed          = played.crossed;
    result.delay_liberty    = delay_liberty;
    result.delay_played     = played.crossed ? played.t_mid - reference_time : 0.0;
    result.delay_bound      = fit::allowed_error(delay_liberty, playback_delay_pct, playback_delay_ps * 1e-12);
    result.charge_target    = charge_target;
    result.charge_played    = played.charge;
    result.charge_error_pct = 100.0 * std::abs(played.charge - charge_target) / std::abs(charge_target);
    return result;
}

// ----------------------------------------------------------------------------
// Summaries and printing
// ----------------------------------------------------------------------------

std::vector<EdgeSummary> summarise(const std::vector<VectorResult>& results)
{
    std::vector<EdgeSummary> summaries;
    for (size_t k = 0; k < results.size(); ++k) {
        const VectorResult& result = results[k];
        auto found = std::find_if(summaries.begin(), summaries.end(), [&](const EdgeSummary& summary) {
            return summary.corner == result.place.corner && summary.arc == result.place.arc
                   && summary.rising == result.place.rising;
        });
        if (found == summaries.end()) {
            EdgeSummary summary;
            summary.corner = result.place.corner;
            summary.arc    = result.place.arc;
            summary.rising = result.place.rising;
            summaries.push_back(summary);
            found = summaries.end() - 1;
        }

        EdgeSummary& summary = *found;
        auto         index   = static_cast<long>(k);
        ++summary.vectors;
        summary.failed += result.pass() ? 0 : 1;
        if (result.crossed) {
            auto ratio = [&](long at) {
                const VectorResult& other = results[static_cast<size_t>(at)];
                return std::abs(other.delay_error()) / other.delay_bound;
            };
            if (summary.worst_delay < 0 || ratio(index) > ratio(summary.worst_delay))
                summary.worst_delay = index;
        }
        if (summary.worst_charge < 0
            || result.charge_error_pct > results[static_cast<size_t>(summary.worst_charge)].charge_error_pct)
            summary.worst_charge = index;
    }
    return summaries;
}

std::string miss_line(const std::string& cell, const VectorResult& result)
{
    const VectorPlace& place = result.place;
    std::string head = fmt::format("playback {} {} {} {} {}: ", cell, place.corner, place.arc, edge_name(place.rising),
                                   point_text(place));
    std::string charge = fmt::format("charge error {:.3f}% (bound {:g}%)", result.charge_error_pct,
                                     playback_charge_pct);
    if (!result.crossed)
        return head + fmt::format("MISS, the played output never crosses {:g}% {}; ", result.threshold_pct,
                                  place.rising ? "rising" : "falling")
               + charge;

    std::string what = !result.delay_pass() && !result.charge_pass() ? "delay and charge"
                       : !result.delay_pass()                        ? "delay"
                       : !result.charge_pass()                       ? "charge"
                                                                     : "nothing";
    return head + "MISS " + what + ": played delay " + picoseconds(result.delay_played) + " against cell_"
           + edge_name(place.rising) + " " + picoseconds(result.delay_liberty) + ", error "
           + fmt::format("{:+.4g} ps (bound {})", result.delay_error() * 1e12, picoseconds(result.delay_bound))
           + "; " + charge;
}

namespace {

std::string summary_line(const std::string& cell, const EdgeSummary& summary, const std::vector<VectorResult>& results)
{
    std::string line = fmt::format("playback {} {} {} {}: {} vectors", cell, summary.corner, summary.arc,
                                   edge_name(summary.rising), summary.vectors);
    if (summary.worst_delay < 0) {
        line += ", no vector crossed its threshold";
    } else {
        const VectorResult& worst = results[static_cast<size_t>(summary.worst_delay)];
        line += fmt::format(", worst delay error {:+.4g} ps ({:.3f}% of {}, bound {}) at {}",
                            worst.delay_error() * 1e12, 100 * std::abs(worst.delay_error() / worst.delay_liberty),
                            picoseconds(worst.delay_liberty), picoseconds(worst.delay_bound),
                            point_text(worst.place));
    }
    const VectorResult& charge = results[static_cast<size_t>(summary.worst_charge)];
    line += fmt::format(", worst charge error {:.3f}% (bound {:g}%) at {}", charge.charge_error_pct,
                        playback_charge_pct, point_text(charge.place));
    if (summary.failed == 0)
        return line + ", pass";
    return line + fmt::format(", {} of {} missed, FAIL", summary.failed, summary.vectors);
}

std::string receiver_line(const ReceiverRow& row)
{
    std::string head = fmt::format("receiver {} {} {} {}: ", row.cell, row.corner, row.pin,
                                   drive_text(row.rising, row.drive));
    if (!row.failure.empty())
        return head + "FAIL, " + row.failure;
    return head
           + fmt::format("pin slew {:.6g}, C1 {:.6g}, C2 {:.6g} (library units); delay model {} transistor {} "
                         "error {:.3f}%; 50%-to-90% model {} transistor {} error {:.3f}%; bound {:g}%, {}",
                         row.pin_slew, row.caps.first, row.caps.second, picoseconds(row.model.delay()),
                         picoseconds(row.transistor.delay()), row.delay_error_pct, picoseconds(row.model.tail()),
                         picoseconds(row.transistor.tail()), row.tail_error_pct, receiver_bound_pct,
                         row.pass ? "pass" : "FAIL");
}

}  // namespace

bool print_report(const PlaybackReport& report, std::ostream& out)
{
    size_t missed = 0;
    for (const auto& summary : summarise(report.vectors)) {
        out << summary_line(report.cell, summary, report.vectors) << "\n";
        for (const auto& result : report.vectors)
            if (result.place.corner == summary.corner && result.place.arc == summary.arc
                && result.place.rising == summary.rising && !result.pass()) {
                out << miss_line(report.cell, result) << "\n";
                ++missed;
            }
    }

    size_t failed = 0;
    for (const auto& row : report.receivers) {
        out << receiver_line(row) << "\n";
        failed += row.pass ? 0 : 1;
    }
    for (const auto& pin : report.left_out)
        out << "receiver " << report.cell << " " << pin << ": left out of the library, as the pending list says\n";

    bool pass = missed == 0 && failed == 0 && !report.vectors.empty()
                && !(report.receivers.empty() && report.left_out.empty());
    out << fmt::format("playback {}: {} vectors, {} missed; {} receiver rows, {} failed; {}\n", report.cell,
                       report.vectors.size(), missed, report.receivers.size(), failed, pass ? "PASS" : "FAIL");
    return pass;
}

// ----------------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------------

std::string current_pwl(const CurrentVector& vector, double time_unit, double current_unit, double& window)
{
    size_t count = vector.times.size();
    if (count < 2 || vector.currents.size() != count)
        throw Error("a vector needs at least two times, each with a current");
    double shortest = vector.times[1] - vector.times[0];
    for (size_t k = 1; k < count; ++k) {
        if (!(vector.times[k] > vector.times[k - 1]))
            throw Error("the vector's times do not increase");
        shortest = std::min(shortest, vector.times[k] - vector.times[k - 1]);
    }
    if (vector.times.front() < 0)
        throw Error("the vector starts before 0");

    double first = vector.times.front() * time_unit;
    double last  = vector.times.back() * time_unit;
    double edge  = playback_edge_share * shortest * time_unit;

    std::string text;
    auto add = [&](double time, double current) {
        text += (text.empty() ? "" : " ") + format_spice(time) + " " + format_spice(current);
    };
    if (first > edge)
        add(0, 0), add(first - edge, 0);
    else if (first > 0)
        add(0, 0);
    for (size_t k = 0; k < count; ++k)
        add(vector.times[k] * time_unit, vector.currents[k] * current_unit);
    add(last + edge, 0);

    window = last + std::max(0.05 * (last - first), 10 * edge);
    return text;
}

spice::SessionPlan playback_session(const std::string& cell, const std::string& decks_folder,
                                    const std::vector<PlaybackBlock>& blocks)
{
    spice::SessionPlan plan;
    plan.name          = cell + "__playback";
    plan.template_path = decks_folder + "/playback.sp";
    plan.fields        = {{"cell", cell}};

    for (const auto& source : blocks) {
        spice::BlockPlan block;
        block.name   = source.corner;
        block.fields = {{"block", source.corner}};
        for (const auto& point : source.points) {
            double      window = 0;
            std::string pwl    = current_pwl(point.vector, point.time_unit, point.current_unit, window);

            spice::PointPlan played;
            played.id     = point.id;
            played.fields = {{"id", point.id},
                             {"load", format_spice(point.load_farads)},
                             {"start", format_spice(point.start_volts)},
                             {"pwl", pwl},
                             {"window", format_spice(window)},
                             {"step", format_spice(window / playback_steps)},
                             {"level", format_spice(point.level_volts)},
                             {"edge", edge_name(point.rising)},
                             {"extreme", point.rising ? "vecmax" : "vecmin"},
                             {"compare", point.rising ? "gt" : "lt"}};
            block.points.push_back(played);
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

PlayedVector played_vector(const spice::Record& record)
{
    PlayedVector played;
    double crossed = record.value("crossed");
    if (crossed != 0 && crossed != 1)
        throw Error("point " + record.block + "/" + record.id + ": crossed is " + format_value(crossed)
                    + ", neither 0 nor 1");
    played.crossed = crossed == 1;
    played.charge  = record.value("q");
    if (played.crossed)
        played.t_mid = record.value("t_mid");
    return played;
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

namespace {

// A vector's facts for judging it, in seconds and coulombs
struct PointFacts {
    VectorPlace place;
    double      delay_liberty  = 0;
    double      reference_time = 0;
    double      charge_target  = 0;
    double      threshold_pct  = 50;
};

// Volts of a pin's related power or ground pin from the library's voltage_map
double pin_supply(const Group& cell, const std::string& pin, const std::string& attribute,
                  const std::map<std::string, double>& volts)
{
    const Group* group = cell.find_group("pin", pin);
    if (group == nullptr)
        throw Error("cell " + cell.name() + " has no pin " + pin);
    std::string supply = trim(group->attribute(attribute).text());
    auto        found  = volts.find(supply);
    if (found == volts.end())
        throw Error("cell " + cell.name() + " pin " + pin + " has " + attribute + " " + supply
                    + ", which the voltage_map does not give");
    return found->second;
}

const flow::Arc& arc_of_input(const std::vector<flow::Arc>& arcs, const std::string& pin, const std::string& cell)
{
    for (const auto& arc : arcs)
        if (arc.related_pin == pin)
            return arc;
    throw Error("cell " + cell + " input " + pin + " drives no arc, so its receiver check has no side state");
}

std::string point_id(const flow::Arc& arc, bool rising, const CurrentVector& vector)
{
    return arc.related_pin + "_" + arc.pin + "_" + edge_name(rising) + "_" + std::to_string(vector.row) + "_"
           + std::to_string(vector.column);
}

// Every block of a session, checked against the points it was asked for
}  // namespace

PlaybackReport playback_check(const CheckOptions& options, const std::string& cell)
{
    Config                 config  = read_config(options.config_path);
    liberty::KitHeader     kit     = liberty::KitHeader::read(config.kit_header);
    flow::CellContext      context = flow::make_context(config, kit, cell, options.decks_folder);
    std::vector<flow::Arc> arcs    = flow::cell_arcs(context.cell);
    if (arcs.empty())
        throw Error("cell " + cell + " has no arc to play");
    if (config.method.input_load_index < 1)
        throw Error(config.path + ": method.input_load_index must be at least 1");
    auto load_place = static_cast<size_t>(config.method.input_load_index - 1);

    // every library read before any simulation, so a faulty one costs none
    std::vector<PlaybackBlock>                         blocks;
    std::vector<std::vector<PointFacts>>               facts;
    std::map<std::string, std::vector<ReceiverCorner>> receivers;    // by input pin
    std::vector<std::string>                           left_out;
    for (const auto& corner : config.corners) {
        std::string name = liberty::library_name(config.library_name, corner);
        fs::path    path = fs::path(options.library_folder) / corner.name / (name + ".lib");
        if (!fs::exists(path))
            throw Error("no library " + path.string() + " for corner " + corner.name);
        Group library = liberty::parse_file(path.string());
        try {
            const Group& group      = liberty::library_cell(library, cell);
            auto         units      = liberty::read_units(library, path.string());
            auto         thresholds = liberty::read_thresholds(library, path.string());
            auto         volts      = liberty::voltage_map(library);
            Corner       stated     = library_corner(library, corner);

            PlaybackBlock                     block;
            std::vector<PointFacts>           block_facts;
            std::map<std::string, fit::Table> rise_delays;    // cell_rise by arc
            block.corner = corner.name;
            for (const auto& arc : arcs) {
                double high  = pin_supply(group, arc.pin, "related_power_pin", volts);
                double low   = pin_supply(group, arc.pin, "related_ground_pin", volts);
                double swing = high - low;
                if (!(swing > 0))
                    throw Error("cell " + cell + " pin " + arc.pin + " has no positive swing in the voltage_map");
                check_timing_kind(timing_group(group, arc.related_pin, arc.pin), arc.timing_type, arc.timing_sense,
                                  "cell " + cell + " arc " + arc.name() + " corner " + corner.name);
                for (bool rising : {true, false}) {
                    EdgeCurrents edge =
                        read_edge_currents(library, group, arc.related_pin, arc.pin, rising, corner.name);
                    double threshold  = rising ? thresholds.output_rise : thresholds.output_fall;
                    if (rising)
                        rise_delays[arc.name()] = edge.delay;
                    for (const auto& vector : edge.vectors) {
                        PlaybackPoint point;
                        point.id           = point_id(arc, rising, vector);
                        point.vector       = vector;
                        point.load_farads  = vector.load * units.capacitance;
                        point.start_volts  = rising ? low : high;
                        point.level_volts  = low + threshold / 100.0 * swing;
                        point.rising       = rising;
                        point.time_unit    = units.time;
                        point.current_unit = units.current;
                        block.points.push_back(point);

                        PointFacts fact;
                        fact.place         = {corner.name, edge.arc, rising, vector.slew, vector.load};
                        fact.delay_liberty = edge.delay.values(static_cast<Eigen::Index>(vector.row),
                                                               static_cast<Eigen::Index>(vector.column))
                                             * units.time;
                        fact.reference_time = vector.reference_time * units.time;
                        fact.charge_target  = (rising ? 1.0 : -1.0) * point.load_farads * swing;
                        fact.threshold_pct  = threshold;
                        block_facts.push_back(fact);
                    }
                }
            }
            blocks.push_back(block);
            facts.push_back(block_facts);

            for (const liberty::Pin* input : context.cell.inputs()) {
                const flow::Arc&  arc   = arc_of_input(arcs, input->name, cell);
                const fit::Table& delay = rise_delays.at(arc.name());
                // receiver capacitance that missed its check is left out and listed
                std::string key  = "ccs:receiver_capacitance:" + cell + "/" + input->name + "/" + corner.name;
                std::string row  = pending_row(options.pending_path, key);
                bool        kept = !group.group("pin", input->name).groups_of("receiver_capacitance").empty();
                if (!kept && row.empty())
                    throw Error("cell " + cell + " pin " + input->name + " has no receiver_capacitance and "
                                + options.pending_path + " has no row " + key);
                if (kept && !row.empty())
                    throw Error("cell " + cell + " pin " + input->name + " has receiver_capacitance, but "
                                + options.pending_path + " lists it as left out in row " + row);
                if (!kept) {
                    left_out.push_back(corner.name + " " + input->name + " " + row);
                    continue;
                }

                ReceiverCorner receiver;
                receiver.corner     = stated;
                receiver.units      = units;
                receiver.thresholds = thresholds;
                receiver.tables     = read_receiver_tables(library, group, input->name, corner.name);
                std::string where   = "cell " + cell + " pin " + input->name + " corner " + corner.name;
                receiver.drives_rise = receiver_drives(receiver.tables.first_rise.index,
                                                       where + " receiver_capacitance1_rise");
                receiver.drives_fall = receiver_drives(receiver.tables.first_fall.index,
                                                       where + " receiver_capacitance1_fall");
                if (load_place >= delay.index_2.size())
                    throw Error("cell " + cell + " arc " + arc.name() + " cell_rise has "
                                + std::to_string(delay.index_2.size()) + " loads, fewer than method.input_load_index");
                receiver.load = delay.index_2[load_place];
                receivers[input->name].push_back(receiver);
            }
        } catch (const std::exception& error) {
            throw Error(path.string() + ": " + error.what());
        }
    }

    PlaybackReport report;
    report.cell     = cell;
    report.left_out = left_out;
    fs::path run_folder = fs::path(options.run_folder) / cell;

    // playback, one session for the cell
    spice::SessionPlan plan = playback_session(cell, options.decks_folder, blocks);
    std::string        log_name;
    spice::Log         log     = spice::run_uncached(plan, run_folder, log_name);
    auto               checked = checked_blocks(plan, log, log_name);
    for (size_t b = 0; b < blocks.size(); ++b)
        for (size_t k = 0; k < blocks[b].points.size(); ++k) {
            const PointFacts& fact = facts[b][k];
            try {
                PlayedVector played = played_vector(checked.at(blocks[b].corner).points.at(blocks[b].points[k].id));
                VectorResult result = judge_vector(fact.place, played, fact.delay_liberty, fact.reference_time,
                                                   fact.charge_target);
                result.threshold_pct = fact.threshold_pct;
                report.vectors.push_back(result);
            } catch (const Error& error) {
                throw Error(std::string(error.what()) + ", " + log_name);
            }
        }

    // receiver capacitance, one transistor and one model session a pin
    for (const liberty::Pin* input : context.cell.inputs()) {
        if (receivers.count(input->name) == 0)
            continue;
        const flow::Arc& arc  = arc_of_input(arcs, input->name, cell);
        auto             rows = receiver_rows(context, arc, receivers.at(input->name), run_folder);
        report.receivers.insert(report.receivers.end(), rows.begin(), rows.end());
    }
    return report;
}

}  // namespace flowell::check
