// ----------------------------------------------------------------------------
// receiver.cpp    Receiver capacitance against the driven pin
// ----------------------------------------------------------------------------
#include "check/receiver.hpp"

#include <cmath>
#include <functional>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"

namespace flowell::check {

namespace {

// Print steps of the first window; the step stays while the window doubles
constexpr double receiver_steps = 8000.0;

std::string edge_id(bool rising)
{
    return rising ? "rise" : "fall";
}

double error_pct(double model, double transistor)
{
    return 100.0 * std::abs(model - transistor) / std::abs(transistor);
}

}  // namespace

// ----------------------------------------------------------------------------
// Drives
// ----------------------------------------------------------------------------

std::vector<ReceiverDrive> receiver_drives(const std::vector<double>& index, const std::string& where)
{
    if (index.size() < 2)
        throw Error(where + ": an index of " + std::to_string(index.size())
                    + (index.size() == 1 ? " point" : " points")
                    + " has no slew between two points for the receiver check");
    for (size_t k = 0; k < index.size(); ++k)
        if (!(index[k] > 0) || (k > 0 && !(index[k] > index[k - 1])))
            throw Error(where + ": the index must hold positive, increasing slews for the receiver check");

    // points ceil(n/2) and ceil(n/2) + 1 counting from 1
    size_t middle  = (index.size() - 1) / 2;
    double between = (index[middle] + index[middle + 1]) / 2;

    std::vector<ReceiverDrive> drives;
    for (double ohms : receiver_drive_ohms) {
        std::string resistance = format_value(ohms / 1000.0) + "k";
        drives.push_back({ohms, index.front(), resistance + "_first"});
        drives.push_back({ohms, between, resistance + "_middle"});
    }
    return drives;
}

std::string drive_text(bool rising, const ReceiverDrive& drive)
{
    return edge_id(rising) + " through " + format_value(drive.ohms / 1000.0) + " kohm from "
           + format_value(drive.slew) + " ns";
}

std::string receiver_point_id(bool rising, const ReceiverDrive& drive)
{
    return edge_id(rising) + "_" + drive.name;
}

// ----------------------------------------------------------------------------
// Crossings and comparison
// ----------------------------------------------------------------------------

PinCrossings pin_crossings(const spice::Record& record, bool rising)
{
    PinCrossings crossings;
    crossings.source_mid = record.value("t_source");
    crossings.pin_low    = record.value("t_low");
    crossings.pin_mid    = record.value("t_mid");
    crossings.pin_high   = record.value("t_high");
    crossings.pin_tail   = record.value("t_tail");

    // a rising pin passes the lower slew threshold first, a falling one the upper
    double first = rising ? crossings.pin_low : crossings.pin_high;
    double last  = rising ? crossings.pin_high : crossings.pin_low;
    if (!(crossings.source_mid > 0) || !(first < crossings.pin_mid) || !(crossings.pin_mid < last)
        || !(last < crossings.pin_tail))
        throw Error("point " + record.block + "/" + record.id + ": the pin's crossings are out of order for a "
                    + edge_id(rising) + " edge");
    return crossings;
}

double pin_slew(const PinCrossings& crossings, double slew_derate, double time_unit)
{
    if (!(slew_derate > 0) || !(time_unit > 0))
        throw Error("slew_derate_from_library and the time unit must be positive");
    return std::abs(crossings.pin_high - crossings.pin_low) / slew_derate / time_unit;
}

ReceiverCaps receiver_caps(const ReceiverTables& tables, bool rising, double slew, const std::string& where)
{
    std::string  edge = edge_id(rising);
    ReceiverCaps caps;
    caps.first  = interpolate_receiver(tables.first(rising), slew, where + " receiver_capacitance1_" + edge);
    caps.second = interpolate_receiver(tables.second(rising), slew, where + " receiver_capacitance2_" + edge);
    return caps;
}

ReceiverRow compare_receiver(const ReceiverRow& place, const PinCrossings& transistor, const PinCrossings& model)
{
    std::string where = "receiver " + place.cell + " " + place.corner + " " + place.pin + " "
                        + drive_text(place.rising, place.drive);
    if (!(transistor.delay() > 0) || !(transistor.tail() > 0))
        throw Error(where + ": the transistor run's delay or 50%-to-90% time is not positive");
    for (double value : {model.delay(), model.tail()})
        if (!std::isfinite(value))
            throw Error(where + ": the model run's times are not numbers");

    ReceiverRow row     = place;
    row.transistor      = transistor;
    row.model           = model;
    row.delay_error_pct = error_pct(model.delay(), transistor.delay());
    row.tail_error_pct  = error_pct(model.tail(), transistor.tail());
    row.pass            = row.delay_error_pct <= receiver_bound_pct && row.tail_error_pct <= receiver_bound_pct;
    row.failure.clear();
    return row;
}

std::map<std::string, std::string> receiver_misses(const std::vector<ReceiverRow>& rows)
{
    std::map<std::string, std::string> misses;
    for (const auto& row : rows) {
        if (row.pass)
            continue;
        std::string& why = misses[row.corner];
        why += (why.empty() ? "" : "; ") + drive_text(row.rising, row.drive) + ": "
               + (row.failure.empty() ? fmt::format("delay {:.2f}%, 50%-to-90% time {:.2f}%", row.delay_error_pct,
                                                    row.tail_error_pct)
                                      : row.failure);
    }
    return misses;
}

void check_held(const spice::Record& record, double written_level, double swing, double held_share)
{
    double v_start = record.value("v_start");
    if (!(std::abs(v_start - written_level) <= held_share * swing))
        throw Error("point " + record.block + "/" + record.id + ": the output written to "
                    + format_value(written_level) + " V is " + format_value(v_start) + " V at the offset, more than "
                    + format_value(100 * held_share) + "% of " + format_value(swing) + " V from it");
}

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

namespace {

// The edge of the input's rise or fall
const flow::ArcEdge& edge_of(const std::vector<flow::ArcEdge>& edges, bool input_rising)
{
    for (const auto& edge : edges)
        if (edge.input_rising == input_rising)
            return edge;
    throw Error(std::string("no ") + (input_rising ? "rising" : "falling") + " input edge");
}

// Drive, levels and window of one input edge at one corner, as deck fields
spice::Fields edge_fields(const flow::CellContext& context, const ReceiverCorner& stated, const std::string& pin,
                          bool rising, const ReceiverDrive& drive)
{
    const Corner& corner = stated.corner;
    const auto&   t      = stated.thresholds;
    const auto&   method = context.config.method;
    double        slew   = drive.slew * stated.units.time / context.kit.units().time;
    const auto& input  = context.cell.pin(pin);
    double      high   = flow::pin_voltage(corner, input.related_power_pin);
    double      low    = flow::pin_voltage(corner, input.related_ground_pin);
    auto at = [&](double share) {
        return format_spice(rising ? low + share * (high - low) : high - share * (high - low));
    };

    double      ramp_end = 0;
    std::string pwl      = flow::pwl_text(context, corner, pin, slew, rising, ramp_end);
    double      window   = ramp_end + method.settle_ns * 1e-9;
    double      rail     = method.final_rail_pct / 100.0;

    return {{"id", receiver_point_id(rising, drive)},
            {"drive_ohms", format_spice(drive.ohms)},
            {"pwl", pwl},
            {"window", format_spice(window)},
            {"step", format_spice(window / receiver_steps)},
            {"window_tries", std::to_string(method.window_tries)},
            {"reach_compare", rising ? "gt" : "lt"},
            {"reach_level", at(1 - rail)},
            {"edge", edge_id(rising)},
            {"mid_level", format_spice(low + (rising ? t.input_rise : t.input_fall) / 100.0 * (high - low))},
            {"low_level", format_spice(low + (rising ? t.slew_lower_rise : t.slew_lower_fall) / 100.0 * (high - low))},
            {"high_level", format_spice(low + (rising ? t.slew_upper_rise : t.slew_upper_fall) / 100.0 * (high - low))},
            {"tail_level", at(receiver_tail_share)},
            {"sense", rising ? "1" : "-1"}};
}

// The write before an edge of the transistor run: a held latch output is
// written opposite its edge first, and the driven pin's PWL carries the write
// pulse before the edge, both shifted by the offset; an enable's data input
// is held at its level where nothing is written
spice::Fields write_fields(const flow::CellContext& context, const ReceiverCorner& stated, const flow::Arc& arc,
                           const flow::ArcEdge& edge, const ReceiverDrive& drive)
{
    const Corner& corner = stated.corner;

    spice::Fields fields;
    if (edge.written) {
        auto   write = flow::latch_write(context, corner, *edge.written, edge.side.at(arc.data_pin));
        double slew  = drive.slew * stated.units.time / context.kit.units().time;
        double ramp_end = 0;
        fields = flow::write_fields(&write);
        fields["pwl"]    = flow::written_pwl(context, corner, write, slew, edge.input_rising, ramp_end);
        double window = ramp_end + context.config.method.settle_ns * 1e-9;
        fields["window"]      = format_spice(window);
        fields["step"]        = format_spice(window / receiver_steps);
        fields["write_stops"] = flow::write_stops(&write, window, context.config.method.window_tries);
        return fields;
    }

    fields = flow::write_fields(nullptr);
    fields["write_stops"] = flow::write_stops(nullptr, 0, context.config.method.window_tries);
    if (arc.enable_arc()) {
        const liberty::Pin& data  = context.cell.pin(arc.data_pin);
        double              level = flow::pin_voltage(corner, edge.side.at(arc.data_pin) ? data.related_power_pin
                                                                                        : data.related_ground_pin);
        fields["write_alters"] = "alter @v" + flow::node(arc.data_pin) + "[pwl] = [ 0 " + format_spice(level) + " 1 "
                                 + format_spice(level) + " ]";
    }
    return fields;
}

// DC sources on every input but the driven one, whose source and resistance
// the deck holds; an enable arc's data input is a PWL, for its write
std::string other_inputs(const flow::CellContext& context, const flow::Arc& arc)
{
    std::string text;
    for (const liberty::Pin* input : context.cell.inputs()) {
        if (input->name == arc.related_pin)
            continue;
        std::string n = flow::node(input->name);
        if (arc.enable_arc() && input->name == arc.data_pin)
            text += "v" + n + " " + n + " 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)\n";
        else
            text += "v" + n + " " + n + " 0 dc 0\n";
    }
    return text;
}

}  // namespace

spice::SessionPlan receiver_session(const flow::CellContext& context, const flow::Arc& arc,
                                    const std::vector<ReceiverCorner>& corners)
{
    const flow::State& side = arc.side();

    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__receiver__" + arc.related_pin;
    plan.template_path = context.decks_folder + "/receiver_check.sp";
    plan.fields        = flow::arc_fields(context, arc);
    plan.fields["inputs"] = other_inputs(context, arc);

    std::vector<flow::ArcEdge> edges = flow::input_edges(arc);
    if (edges.size() != 2 || edges[0].input_rising == edges[1].input_rising)
        throw Error("cell " + context.cell.name + " pin " + arc.related_pin + " has no rising and falling edge");
    for (const auto& stated : corners) {
        spice::BlockPlan block;
        block.name   = stated.corner.name;
        block.fields = flow::corner_fields(context, stated.corner);
        block.fields["side_alters"] = flow::state_alters(context, stated.corner, side);
        block.fields["load"]        = format_spice(stated.load * stated.units.capacitance);
        for (const flow::ArcEdge& edge : edges) {
            if (stated.drives(edge.input_rising).empty())
                throw Error("cell " + context.cell.name + " pin " + arc.related_pin + " corner " + stated.corner.name
                            + " has no drive of its " + edge_id(edge.input_rising) + " edge");
            for (const ReceiverDrive& drive : stated.drives(edge.input_rising)) {
                spice::PointPlan point;
                point.fields = edge_fields(context, stated, arc.related_pin, edge.input_rising, drive);
                for (const auto& [name, value] : write_fields(context, stated, arc, edge, drive))
                    point.fields[name] = value;
                point.id = point.fields.at("id");
                block.points.push_back(point);
            }
        }
        plan.blocks.push_back(block);
    }
    return plan;
}

spice::SessionPlan receiver_model_session(const flow::CellContext& context, const flow::Arc& arc,
                                          const std::vector<ReceiverCorner>& corners,
                                          const std::map<std::string, std::map<std::string, ReceiverCaps>>& caps,
                                          const std::map<std::string, std::map<std::string, double>>& windows)
{
    spice::SessionPlan plan;
    plan.name          = context.cell.name + "__receiver_model__" + arc.related_pin;
    plan.template_path = context.decks_folder + "/receiver_model.sp";
    plan.fields        = {{"cell", context.cell.name}, {"related_pin", arc.related_pin}};

    for (const auto& stated : corners) {
        auto found = caps.find(stated.corner.name);
        if (found == caps.end())
            continue;
        spice::BlockPlan block;
        block.name   = stated.corner.name;
        block.fields = {{"block", stated.corner.name}};
        for (bool rising : {true, false})
            for (const ReceiverDrive& drive : stated.drives(rising)) {
                std::string id    = receiver_point_id(rising, drive);
                auto        entry = found->second.find(id);
                if (entry == found->second.end())
                    continue;
                double window = windows.at(stated.corner.name).at(id);

                spice::PointPlan point;
                point.fields = edge_fields(context, stated, arc.related_pin, rising, drive);
                point.id     = point.fields.at("id");
                double first_window = flowell::parse_number(point.fields.at("window")).value();
                point.fields["window"]   = format_spice(window);
                point.fields["step"]     = format_spice(first_window / receiver_steps);
                point.fields["c_first"]  = format_spice(entry->second.first * stated.units.capacitance);
                point.fields["c_second"] = format_spice(entry->second.second * stated.units.capacitance);
                block.points.push_back(point);
            }
        if (!block.points.empty())
            plan.blocks.push_back(block);
    }
    return plan;
}

// ----------------------------------------------------------------------------
// Check of one pin
// ----------------------------------------------------------------------------

std::map<std::string, spice::BlockResult> checked_blocks(const spice::SessionPlan& plan, const spice::Log& log,
                                                         const std::string& log_name)
{
    std::map<std::string, spice::BlockResult> blocks;
    for (const auto& block : plan.blocks) {
        std::vector<std::string> ids;
        for (const auto& point : block.points)
            ids.push_back(point.id);
        spice::BlockResult result = spice::check_block(block.name, ids, log.records);
        if (!result.ok())
            throw Error("session " + plan.name + " " + result.failure + ", " + log_name);
        blocks.emplace(block.name, result);
    }
    return blocks;
}

namespace {

// The checked blocks of a plan and the name of its log
using BlockRunner =
    std::function<std::map<std::string, spice::BlockResult>(const spice::SessionPlan&, std::string& log_name)>;

std::vector<ReceiverRow> rows_of(const flow::CellContext& context, const flow::Arc& arc,
                                 const std::vector<ReceiverCorner>& corners, const BlockRunner& run_blocks)
{
    // the transistor run, and C1 and C2 at the pin's own slew
    std::vector<flow::ArcEdge> edges = flow::input_edges(arc);
    spice::SessionPlan         plan  = receiver_session(context, arc, corners);
    std::string        log_name;
    auto               blocks = run_blocks(plan, log_name);

    std::vector<ReceiverRow>                                    rows;
    std::map<std::string, std::map<std::string, ReceiverCaps>>  caps;
    std::map<std::string, std::map<std::string, double>>        windows;
    std::map<std::pair<std::string, std::string>, PinCrossings> transistor;
    for (const auto& stated : corners)
        for (bool rising : {true, false})
            for (const ReceiverDrive& drive : stated.drives(rising)) {
                std::string          id     = receiver_point_id(rising, drive);
                const spice::Record& record = blocks.at(stated.corner.name).points.at(id);
                ReceiverRow row;
                row.cell   = context.cell.name;
                row.corner = stated.corner.name;
                row.pin    = arc.related_pin;
                row.rising = rising;
                row.drive  = drive;
                try {
                    const flow::ArcEdge& edge = edge_of(edges, rising);
                    if (edge.written) {
                        const auto& output = context.cell.pin(arc.pin);
                        double      high   = flow::pin_voltage(stated.corner, output.related_power_pin);
                        double      low    = flow::pin_voltage(stated.corner, output.related_ground_pin);
                        check_held(record, *edge.written ? high : low, high - low,
                                   context.config.method.held_pct / 100.0);
                    }
                    PinCrossings crossings = pin_crossings(record, rising);
                    row.transistor = crossings;
                    row.pin_slew   = pin_slew(crossings, stated.thresholds.slew_derate, stated.units.time);
                    transistor[{row.corner, id}] = crossings;
                    windows[row.corner][id]      = record.value("window");
                } catch (const Error& error) {
                    throw Error(std::string(error.what()) + ", " + log_name);
                }
                try {
                    row.caps = receiver_caps(stated.tables, rising, row.pin_slew,
                                             "cell " + row.cell + " pin " + row.pin + " corner " + row.corner);
                    caps[row.corner][id] = row.caps;
                } catch (const Error& error) {
                    row.failure = std::string(error.what())
                                  + ", so C1 and C2 can't be read at the pin's 20%-to-80% time";
                }
                rows.push_back(row);
            }
    if (caps.empty())
        return rows;

    // the model run of every row whose capacitances were read
    spice::SessionPlan model        = receiver_model_session(context, arc, corners, caps, windows);
    auto               model_blocks = run_blocks(model, log_name);
    for (auto& row : rows) {
        if (!row.failure.empty())
            continue;
        std::string          id     = receiver_point_id(row.rising, row.drive);
        const spice::Record& record = model_blocks.at(row.corner).points.at(id);
        try {
            row = compare_receiver(row, transistor.at({row.corner, id}), pin_crossings(record, row.rising));
        } catch (const Error& error) {
            throw Error(std::string(error.what()) + ", " + log_name);
        }
    }
    return rows;
}

}  // namespace

std::vector<ReceiverRow> receiver_rows(const flow::CellContext& context, const flow::Arc& arc,
                                       const std::vector<ReceiverCorner>& corners, const std::filesystem::path& run_folder)
{
    return rows_of(context, arc, corners, [&](const spice::SessionPlan& plan, std::string& log_name) {
        spice::Log log = spice::run_uncached(plan, run_folder, log_name);
        return checked_blocks(plan, log, log_name);
    });
}

std::vector<ReceiverRow> receiver_rows(const flow::CellContext& context, const flow::Arc& arc,
                                       const std::vector<ReceiverCorner>& corners,
                                       const std::filesystem::path& run_folder, spice::Cache& cache,
                                       spice::IncludeDigest& digest)
{
    return rows_of(context, arc, corners, [&](const spice::SessionPlan& plan, std::string& log_name) {
        spice::SessionStats stats;
        auto blocks = spice::run_session(plan, cache, digest, run_folder, stats);
        log_name    = (run_folder / (plan.name + ".log")).string();
        for (const auto& [name, block] : blocks)
            if (!block.ok())
                throw Error("session " + plan.name + " " + block.failure + ", " + log_name);
        if (blocks.size() != plan.blocks.size())
            throw Error("session " + plan.name + " returned " + std::to_string(blocks.size()) + " of "
                        + std::to_string(plan.blocks.size()) + " blocks, " + log_name);
        return blocks;
    });
}

}  // namespace flowell::check
