// ----------------------------------------------------------------------------
// constraint.cpp    Setup, hold and pulse-width searches of a latch
// ----------------------------------------------------------------------------
#include "flow/constraint.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <optional>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "flow/arcs.hpp"
#include "spice/runner.hpp"

namespace flowell::flow {

namespace fs = std::filesystem;

using spice::Fields;

namespace {

// A drawn separation and the one ngspice measures may differ by the rounding
// of the record's six digits, seconds
constexpr double separation_tolerance = 0.05e-12;

// ngspice's own smallest breakpoint spacing as a share of the largest step,
// kept at the fine step's value for every probe
constexpr double min_break_share = 5e-5;

struct Rails {
    double low  = 0;
    double high = 0;

    double half() const { return 0.5 * (low + high); }
    double at(bool level) const { return level ? high : low; }
};

Rails rails(const CellContext& context, const Corner& corner, const std::string& pin)
{
    const liberty::Pin& source = context.cell.pin(pin);
    return {pin_voltage(corner, source.related_ground_pin), pin_voltage(corner, source.related_power_pin)};
}

// ----------------------------------------------------------------------------
// Waveforms
// ----------------------------------------------------------------------------

// One rising edge of the driver waveform, (seconds from its start, fraction)
std::vector<std::pair<double, double>> edge_seconds(const CellContext& context, double slew)
{
    std::vector<std::pair<double, double>> edge;
    for (const auto& [time, fraction] : context.kit.driver_waveform().edge(slew))
        edge.emplace_back(time * context.kit.units().time, fraction);
    if (edge.size() < 2 || edge.front().second != 0 || edge.back().second != 1)
        throw Error("the driver waveform at slew " + format_value(slew) + " does not run from 0 to 1");
    for (size_t k = 1; k < edge.size(); ++k)
        if (!(edge[k].first > edge[k - 1].first) || edge[k].second < edge[k - 1].second)
            throw Error("the driver waveform at slew " + format_value(slew) + " does not rise with time");
    return edge;
}

// Rising fraction of an edge at a time, 0 before it and 1 after it
double edge_at(const std::vector<std::pair<double, double>>& edge, double time)
{
    if (time <= edge.front().first)
        return edge.front().second;
    for (size_t k = 1; k < edge.size(); ++k)
        if (time <= edge[k].first) {
            double share = (time - edge[k - 1].first) / (edge[k].first - edge[k - 1].first);
            return edge[k - 1].second + share * (edge[k].second - edge[k - 1].second);
        }
    return edge.back().second;
}

// Time of the edge's first 50% crossing
double edge_half(const std::vector<std::pair<double, double>>& edge)
{
    for (size_t k = 1; k < edge.size(); ++k)
        if (edge[k].second >= 0.5 && edge[k].second > edge[k - 1].second) {
            double share = (0.5 - edge[k - 1].second) / (edge[k].second - edge[k - 1].second);
            return edge[k - 1].first + share * (edge[k].first - edge[k - 1].first);
        }
    throw Error("the driver waveform never reaches half its swing");
}

// PWL pairs of an edge from start between two levels
std::string edge_text(const std::vector<std::pair<double, double>>& edge, double start, double from, double to)
{
    std::string text;
    for (const auto& [time, fraction] : edge)
        text += " " + format_time(start + time) + " " + format_spice(from + fraction * (to - from));
    return text;
}

std::string flat_breaks()
{
    return "0 0 1 0";
}

}  // namespace

// ----------------------------------------------------------------------------
// Probes
// ----------------------------------------------------------------------------

LatchPins latch_pins(const CellContext& context)
{
    if (context.cell.latch() == nullptr)
        throw Error("cell " + context.cell.name + " has no latch, so no constraint to search");
    LatchPins pins;
    for (const auto& arc : latch_arcs(context.cell)) {
        if (arc.enable_arc()) {
            if (arc.timing_type != "rising_edge")
                throw Error("cell " + context.cell.name + " arc " + arc.name() + " is " + arc.timing_type
                            + "; constraints are searched for a latch that opens on its enable's rise");
            pins.enable = arc.related_pin;
        } else {
            if (arc.timing_sense != "positive_unate")
                throw Error("cell " + context.cell.name + " arc " + arc.name() + " is " + arc.timing_sense
                            + "; constraints are searched for a latch that passes its data input uninverted");
            pins.data = arc.related_pin;
        }
        pins.output = arc.pin;
    }
    if (pins.enable.empty() || pins.data.empty())
        throw Error("cell " + context.cell.name + " has no data and enable arcs to search constraints by");
    return pins;
}

std::string kind_name(ConstraintKind kind)
{
    switch (kind) {
    case ConstraintKind::setup: return "setup";
    case ConstraintKind::hold:  return "hold";
    case ConstraintKind::width: return "width";
    }
    return "unknown";
}

double ramp_time(const CellContext& context, double slew)
{
    return edge_seconds(context, slew).back().first;
}

std::vector<std::pair<double, double>> pulse_points(const std::vector<std::pair<double, double>>& edge, double width)
{
    if (edge.size() < 2 || !(width > 0))
        throw Error("a pulse needs an edge of two points and a positive width");
    double length = edge.back().first - edge.front().first;
    auto rise = [&](double time) { return edge_at(edge, time); };
    auto fall = [&](double time) { return 1.0 - edge_at(edge, time - width); };

    // every corner of either edge, and where the falling edge crosses the rising one
    std::vector<double> times;
    for (const auto& point : edge) {
        times.push_back(point.first);
        times.push_back(point.first + width);
    }
    std::sort(times.begin(), times.end());
    std::vector<double> all = times;
    for (size_t k = 1; k < times.size(); ++k) {
        double a = times[k - 1], b = times[k];
        double before = rise(a) - fall(a), after = rise(b) - fall(b);
        if ((before < 0 && after > 0) || (before > 0 && after < 0))
            all.push_back(a + (b - a) * before / (before - after));
    }
    std::sort(all.begin(), all.end());

    // one point a time, so the times increase strictly
    double tiny = 1e-9 * length;
    std::vector<std::pair<double, double>> points;
    for (double time : all) {
        if (!points.empty() && time - points.back().first <= tiny)
            continue;
        points.emplace_back(time, std::min(rise(time), fall(time)));
    }
    return points;
}

Fields probe_fields(const CellContext& context, const Corner& corner, const ProbeDrawing& probe, const std::string& id)
{
    const Method& method  = context.config.method;
    LatchPins     pins    = latch_pins(context);
    Rails         enable  = rails(context, corner, pins.enable);
    Rails         data    = rails(context, corner, pins.data);
    Rails         output  = rails(context, corner, pins.output);
    double        start   = method.start_ns * 1e-9;
    double        settle  = method.probe_settle_ns * 1e-9;

    Fields fields = {{"id", id},
                     {"block", corner.name},
                     {"enable_node", node(pins.enable)},
                     {"data_node", node(pins.data)},
                     {"q_node", node(pins.output)},
                     {"enable_half", format_spice(enable.half())},
                     {"data_half", format_spice(data.half())},
                     {"q_half", format_spice(output.half())},
                     {"data_edge", probe.rising ? "rise" : "fall"},
                     {"step", format_spice(probe_step)},
                     {"max_step", format_spice(probe_step)},
                     {"breaks", flat_breaks()},
                     {"offset", "0"}};

    double old_level = data.at(!probe.rising), new_level = data.at(probe.rising);
    double stop = 0;
    if (probe.reference) {
        auto constrained = edge_seconds(context, probe.constrained_slew);
        fields["enable_pwl"] = "0 " + format_spice(enable.high) + " 1 " + format_spice(enable.high);
        fields["data_pwl"]   = "0 " + format_spice(old_level) + edge_text(constrained, start, old_level, new_level);
        stop = start + constrained.back().first + settle;
    } else if (probe.kind == ConstraintKind::setup || probe.kind == ConstraintKind::hold) {
        auto related     = edge_seconds(context, probe.related_slew);
        auto constrained = edge_seconds(context, probe.constrained_slew);
        double enable_half = edge_half(related), data_half = edge_half(constrained);

        // the data input's 50% time less the enable's, and the earlier edge at start
        double lead = probe.kind == ConstraintKind::setup ? -probe.separation : probe.separation;
        double base = start + std::max(enable_half, data_half - lead);
        double enable_start = base - enable_half;
        double data_start   = base + lead - data_half;
        fields["enable_pwl"] = "0 " + format_spice(enable.high)
                               + edge_text(related, enable_start, enable.high, enable.low);
        fields["data_pwl"] = "0 " + format_spice(old_level) + edge_text(constrained, data_start, old_level, new_level);
        stop = std::max(enable_start + related.back().first, data_start + constrained.back().first) + settle;
    } else {
        // Q written opposite the data input's level, then the pulse
        auto       related = edge_seconds(context, probe.related_slew);
        LatchWrite write   = latch_write(context, corner, !probe.rising, probe.rising);
        double     begin   = write.offset + start;
        std::string pulse;
        double      end = begin;
        for (const auto& [time, fraction] : pulse_points(related, probe.separation)) {
            pulse += " " + format_time(begin + time) + " " + format_spice(enable.low + fraction * (enable.high - enable.low));
            end = begin + time;
        }
        stop = end + settle;
        fields["enable_pwl"] = write.enable_prefix + pulse;
        fields["data_pwl"]   = write.data_pwl;
        fields["offset"]     = format_time(write.offset);
        fields["max_step"]   = format_spice(std::max(probe_step, write.largest_step));

        std::string breaks = "0 0";
        double      spacing = break_steps * probe_step;
        for (double time = write.offset; time < stop; time += spacing)
            breaks += " " + format_time(time) + " 0";
        fields["breaks"] = breaks;
    }
    fields["stop"] = format_time(stop);
    return fields;
}

std::string render_probe(const spice::Template& deck, const CellContext& context, const Corner& corner,
                         const ProbeDrawing& probe, const std::string& id)
{
    Fields fields = probe_fields(context, corner, probe, id);
    fields["output"] = deck.render("output", fields);
    return deck.render(probe.reference ? "reference" : kind_name(probe.kind), fields);
}

// ----------------------------------------------------------------------------
// Classification
// ----------------------------------------------------------------------------

namespace {

std::string probe_name(const spice::Record& record)
{
    return "probe " + record.block + "/" + record.id;
}

double key(const spice::Record& record, const std::string& name)
{
    auto found = record.values.find(name);
    if (found == record.values.end() || !std::isfinite(found->second))
        throw ProbeFailure(probe_name(record) + " has no value " + name);
    return found->second;
}

// Q must start at the level opposite the data input's new one
void check_start(const spice::Record& record, const ProbeJudgement& judgement, double band)
{
    double level   = judgement.rising ? judgement.low : judgement.high;
    double v_start = key(record, "v_start");
    if (std::abs(v_start - level) > band)
        throw ProbeFailure(probe_name(record) + ": Q starts at " + format_value(v_start) + " V, not within "
                           + format_value(judgement.held_pct) + "% of the swing of its " + format_value(level)
                           + " V level");
}

}  // namespace

ProbeJudgement probe_judgement(const CellContext& context, const Corner& corner, ConstraintKind kind, bool rising)
{
    Rails          output = rails(context, corner, latch_pins(context).output);
    ProbeJudgement judgement;
    judgement.kind        = kind;
    judgement.rising      = rising;
    judgement.low         = output.low;
    judgement.high        = output.high;
    judgement.held_pct    = context.config.method.held_pct;
    judgement.degrade_pct = context.cell.constraints.degrade_pct;
    return judgement;
}

bool probe_held(const spice::Record& record, const ProbeJudgement& judgement)
{
    double band = judgement.held_pct / 100.0 * (judgement.high - judgement.low);
    if (!(band > 0))
        throw Error(probe_name(record) + " is judged against no band");
    check_start(record, judgement, band);

    double stored   = judgement.rising ? judgement.low : judgement.high;
    double written  = judgement.rising ? judgement.high : judgement.low;
    double q_end    = key(record, "q_end");
    bool   near_new = std::abs(q_end - written) <= band;
    bool   near_old = std::abs(q_end - stored) <= band;
    if (!near_new && !near_old)
        return false;

    switch (judgement.kind) {
    case ConstraintKind::width:
        return near_new;
    case ConstraintKind::hold: {
        double excursion = std::max(std::abs(key(record, "q_max") - stored), std::abs(key(record, "q_min") - stored));
        return excursion <= band;
    }
    case ConstraintKind::setup: {
        if (!near_new)
            return false;
        if (!(judgement.reference_delay > 0))
            throw Error(probe_name(record) + " is judged without a reference delay");
        if (key(record, "crossed") != 1)
            throw ProbeFailure(probe_name(record) + ": Q ends at its new level without crossing half its swing");
        double delay = key(record, "t_q") - key(record, "t_d");
        return delay <= (1 + judgement.degrade_pct / 100.0) * judgement.reference_delay;
    }
    }
    return false;
}

double reference_delay(const spice::Record& record, const ProbeJudgement& judgement)
{
    double band = judgement.held_pct / 100.0 * (judgement.high - judgement.low);
    check_start(record, judgement, band);
    double written = judgement.rising ? judgement.high : judgement.low;
    double q_end   = key(record, "q_end");
    if (std::abs(q_end - written) > band || key(record, "crossed") != 1)
        throw ProbeFailure("reference run " + record.block + "/" + record.id + ": Q ends at " + format_value(q_end)
                           + " V, not within " + format_value(judgement.held_pct) + "% of the swing of "
                           + format_value(written) + " V, with the latch open");
    double delay = key(record, "t_q") - key(record, "t_d");
    if (!(delay > 0))
        throw ProbeFailure("reference run " + record.block + "/" + record.id + ": Q crosses half its swing "
                           + format_value(-delay) + " s before the data input");
    return delay;
}

// ----------------------------------------------------------------------------
// Plans
// ----------------------------------------------------------------------------

ConstraintPlan constraint_plan(const CellContext& context, ConstraintKind kind, bool rising,
                               const std::vector<double>& related, const std::vector<double>& constrained,
                               const std::vector<std::string>& corners)
{
    latch_pins(context);
    if (related.empty() || (kind != ConstraintKind::width && constrained.empty()))
        throw Error("cell " + context.cell.name + " has no index for its " + kind_name(kind) + " table");

    ConstraintPlan plan;
    plan.context       = &context;
    plan.kind          = kind;
    plan.rising        = rising;
    plan.template_path = context.decks_folder + "/constraint.sp";
    plan.related       = related;
    plan.constrained   = kind == ConstraintKind::width ? std::vector<double>{0.0} : constrained;
    plan.corners       = corners;
    plan.name          = context.cell.name + "__constraint__" + kind_name(kind);
    if (kind != ConstraintKind::width)
        plan.name += rising ? "_rise" : "_fall";

    auto order = fit::serpentine(plan.related.size(), plan.constrained.size());
    std::vector<bool> levels = kind == ConstraintKind::width ? std::vector<bool>{true, false}
                                                             : std::vector<bool>{rising};
    for (bool level : levels)
        for (const auto& [row, column] : order) {
            ConstraintPoint point;
            point.row    = row;
            point.column = column;
            point.rising = level;
            point.id     = kind == ConstraintKind::width
                               ? fmt::format("i{}_{}", row, level ? "rise" : "fall")
                               : fmt::format("i{}j{}", row, column);
            plan.points.push_back(point);
        }
    return plan;
}

std::vector<ConstraintPlan> constraint_plans(const CellContext& context)
{
    const auto& index = context.cell.constraints;
    if (index.related.empty() && index.pulse.empty())
        return {};

    std::vector<std::string> corners;
    for (const auto& corner : context.config.corners)
        corners.push_back(corner.name);

    std::vector<ConstraintPlan> plans;
    if (!index.related.empty())
        for (ConstraintKind kind : {ConstraintKind::setup, ConstraintKind::hold})
            for (bool rising : {true, false})
                plans.push_back(constraint_plan(context, kind, rising, index.related, index.constrained, corners));
    if (!index.pulse.empty())
        plans.push_back(constraint_plan(context, ConstraintKind::width, true, index.pulse, {}, corners));
    return plans;
}

size_t constraint_plan_size(const ConstraintPlan& plan)
{
    size_t references = plan.kind == ConstraintKind::setup ? plan.constrained.size() : 0;
    return plan.corners.size() * (plan.points.size() * expected_probes + references);
}

// ----------------------------------------------------------------------------
// Pieces a check shares
// ----------------------------------------------------------------------------

std::string constraint_preamble(const CellContext& context, const spice::Template& deck)
{
    LatchPins pins   = latch_pins(context);
    Fields    fields = common_fields(context);
    fields["inputs"] = input_sources(context, pins.enable, {pins.data});
    fields["q_node"] = node(pins.output);
    fields["load"]   = format_spice(context.cell.index_2.front() * context.kit.units().capacitance);
    return deck.render("title", fields) + deck.render("preamble", fields);
}

std::string constraint_block(const CellContext& context, const spice::Template& deck, const Corner& corner)
{
    Fields fields = corner_fields(context, corner);
    fields["gmin"]      = format_spice(context.config.method.leakage_gmin);
    fields["min_break"] = format_spice(probe_step * min_break_share);
    return deck.render("block", fields);
}

void source_preamble(spice::PipedNgspice& ngspice, const fs::path& folder, const std::string& name,
                     const std::string& preamble, double& load_seconds)
{
    std::string file = name + ".cir";
    write_file_atomic(folder / file, preamble);
    auto exchange = ngspice.exchange("set noaskquit\nsource " + file + "\nrusage netloadtime\n", "the source of " + file);
    load_seconds = exchange.log.load_seconds;
}

spice::Record run_probe(spice::PipedNgspice& ngspice, const std::string& text, const std::string& block,
                        const std::string& id)
{
    std::string what     = "probe " + block + "/" + id;
    auto        exchange = ngspice.exchange(text, what);
    const spice::Record* found = nullptr;
    for (const auto& record : exchange.log.records) {
        if (record.block != block || record.id != id || found != nullptr)
            throw Error(what + " printed a record of " + record.block + "/" + record.id + "; transcript "
                        + ngspice.transcript().string());
        found = &record;
    }
    if (found == nullptr)
        throw Error(what + " printed no record; transcript " + ngspice.transcript().string());
    if (!found->garbled.empty() || found->status != "ok")
        throw Error(what + " printed a failed or garbled record (" + found->garbled + "); transcript "
                    + ngspice.transcript().string());
    return *found;
}

void check_separation(const spice::Record& record, double separation)
{
    double measured = key(record, "separation");
    if (std::abs(measured - separation) > separation_tolerance)
        throw ProbeFailure(probe_name(record) + " was drawn at a separation of " + format_value(separation * 1e12)
                           + " ps and measures " + format_value(measured * 1e12) + " ps");
}

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

namespace {

std::string reference_id(size_t column)
{
    return "ref" + std::to_string(column);
}

std::string point_text(const ConstraintPlan& plan, const ConstraintPoint& point)
{
    std::string text = "point " + point.id + " (" + plan.context->cell.name + " " + plan.name + ", related slew "
                       + format_value(plan.related.at(point.row)) + " ns";
    if (plan.kind == ConstraintKind::width)
        return text + ", data input " + (point.rising ? "high" : "low") + ")";
    return text + ", constrained slew " + format_value(plan.constrained.at(point.column)) + " ns)";
}

ProbeDrawing drawing(const ConstraintPlan& plan, const ConstraintPoint& point, double separation)
{
    ProbeDrawing probe;
    probe.kind             = plan.kind;
    probe.rising           = point.rising;
    probe.related_slew     = plan.related.at(point.row);
    probe.constrained_slew = plan.constrained.at(point.column);
    probe.separation       = separation;
    return probe;
}

ProbeDrawing reference_drawing(const ConstraintPlan& plan, size_t column)
{
    ProbeDrawing probe;
    probe.kind             = ConstraintKind::setup;
    probe.rising           = plan.rising;
    probe.reference        = true;
    probe.related_slew     = plan.related.front();
    probe.constrained_slew = plan.constrained.at(column);
    return probe;
}

// The start of a point's search when no neighbour has a result, ps
double table_start(const ConstraintPlan& plan, const ConstraintPoint& point)
{
    return plan.kind == ConstraintKind::width ? ramp_time(*plan.context, plan.related.at(point.row)) * 1e12 : 0.0;
}

// Everything a block's searches depend on, so a change to any of it misses
// the cache: the block, every point's probe drawn at its table start, the
// reference runs and the search settings
std::string block_key_text(const ConstraintPlan& plan, const spice::Template& deck, const Corner& corner)
{
    const CellContext& context = *plan.context;
    const Method&      method  = context.config.method;
    std::string        text    = constraint_block(context, deck, corner);
    if (plan.kind == ConstraintKind::setup)
        for (size_t column = 0; column < plan.constrained.size(); ++column)
            text += render_probe(deck, context, corner, reference_drawing(plan, column), reference_id(column));
    for (const auto& point : plan.points)
        text += render_probe(deck, context, corner, drawing(plan, point, table_start(plan, point) * 1e-12), point.id);
    text += fmt::format("search held_pct={} degrade_pct={} probes={} resolution_ps={} step_ps={} first_step_ps={} "
                        "range_ns={} probe_step={} break_steps={}\n",
                        method.held_pct, context.cell.constraints.degrade_pct, method.search_probes,
                        method.search_resolution_ps, method.search_step_ps, method.search_first_step_ps,
                        method.search_range_ns, probe_step, break_steps);
    return text;
}

std::vector<spice::Record> block_records(const std::string& corner, const BlockOutcome& block)
{
    std::vector<spice::Record> records;
    for (size_t column = 0; column < block.reference_delays.size(); ++column) {
        spice::Record record;
        record.block  = corner;
        record.id     = reference_id(column);
        record.status = "ok";
        record.values = {{"delay", block.reference_delays[column]}};
        records.push_back(record);
    }
    for (const auto& point : block.points) {
        spice::Record record;
        record.block  = corner;
        record.id     = point.point.id;
        record.status = "ok";
        record.values = {{"value", point.search.value},
                         {"held", *point.search.held},
                         {"lost", *point.search.lost},
                         {"probes", point.search.probes}};
        records.push_back(record);
    }
    return records;
}

// A cached block's outcome, or nothing when its records do not fit the plan
std::optional<BlockOutcome> cached_block(const ConstraintPlan& plan, const std::string& corner,
                                         const std::vector<spice::Record>& records)
{
    std::vector<std::string> ids;
    size_t references = plan.kind == ConstraintKind::setup ? plan.constrained.size() : 0;
    for (size_t column = 0; column < references; ++column)
        ids.push_back(reference_id(column));
    for (const auto& point : plan.points)
        ids.push_back(point.id);
    spice::BlockResult result = spice::check_block(corner, ids, records);
    if (!result.ok())
        return std::nullopt;

    BlockOutcome block;
    block.cached = true;
    try {
        for (size_t column = 0; column < references; ++column)
            block.reference_delays.push_back(result.points.at(reference_id(column)).value("delay"));
        for (const auto& point : plan.points) {
            const spice::Record& record = result.points.at(point.id);
            PointOutcome outcome;
            outcome.point         = point;
            outcome.search.found  = true;
            outcome.search.value  = record.value("value");
            outcome.search.held   = record.value("held");
            outcome.search.lost   = record.value("lost");
            outcome.search.probes = static_cast<int>(record.value("probes"));
            if (outcome.search.value != *outcome.search.held || !(*outcome.search.lost < *outcome.search.held))
                return std::nullopt;
            block.points.push_back(outcome);
        }
    } catch (const Error&) {
        return std::nullopt;
    }
    return block;
}

// Every search of one corner; the first failed search ends the block
BlockOutcome search_block(const ConstraintPlan& plan, const spice::Template& deck, const Corner& corner,
                          spice::PipedNgspice& ngspice, std::ofstream& probe_log, int& probes)
{
    const CellContext& context = *plan.context;
    const Method&      method  = context.config.method;
    BlockOutcome       block;
    ProbeJudgement     judgement = probe_judgement(context, corner, plan.kind, plan.rising);

    // unviolated delays of the open latch, one a data input slew
    if (plan.kind == ConstraintKind::setup)
        for (size_t column = 0; column < plan.constrained.size(); ++column) {
            std::string   id     = reference_id(column);
            spice::Record record = run_probe(ngspice, render_probe(deck, context, corner, reference_drawing(plan, column), id),
                                             corner.name, id);
            ++probes;
            try {
                block.reference_delays.push_back(reference_delay(record, judgement));
            } catch (const ProbeFailure& failure) {
                block.failure = plan.name + " at " + corner.name + ": " + failure.what();
                return block;
            }
            probe_log << fmt::format("{} {} delay {:.4f} ps\n", corner.name, id, block.reference_delays.back() * 1e12);
        }

    std::vector<double> row_ramps, column_ramps;
    for (double slew : plan.related)
        row_ramps.push_back(ramp_time(context, slew) * 1e12);
    for (double slew : plan.constrained)
        column_ramps.push_back(plan.kind == ConstraintKind::width ? 0.0 : ramp_time(context, slew) * 1e12);

    using Done = std::vector<std::vector<std::optional<double>>>;
    std::map<bool, Done> done;
    for (bool level : {true, false})
        done[level] = Done(plan.related.size(), std::vector<std::optional<double>>(plan.constrained.size()));

    double range = method.search_range_ns * 1e3;
    for (const auto& point : plan.points) {
        fit::GridStart start = fit::grid_start(done[point.rising], point.row, point.column, row_ramps, column_ramps,
                                               table_start(plan, point), method.search_first_step_ps,
                                               method.search_step_ps);
        fit::SearchSettings settings;
        settings.start      = start.start;
        settings.first_step = start.first_step;
        settings.resolution = method.search_resolution_ps;
        settings.lowest     = plan.kind == ConstraintKind::width ? method.search_resolution_ps : -range;
        settings.highest    = range;
        settings.probes     = method.search_probes;

        ProbeJudgement point_judgement = judgement;
        point_judgement.rising         = point.rising;
        if (plan.kind == ConstraintKind::setup)
            point_judgement.reference_delay = block.reference_delays.at(point.column);

        int  count = 0;
        auto probe = [&](double separation_ps) {
            std::string   id     = point.id + "_" + std::to_string(++count);
            double        drawn  = separation_ps * 1e-12;
            spice::Record record = run_probe(ngspice, render_probe(deck, context, corner, drawing(plan, point, drawn), id),
                                             corner.name, id);
            ++probes;
            check_separation(record, drawn);
            bool held = probe_held(record, point_judgement);
            probe_log << fmt::format("{} {} {:.4f} ps {}\n", corner.name, id, separation_ps, held ? "held" : "lost");
            return held;
        };

        PointOutcome outcome;
        outcome.point = point;
        try {
            outcome.search = fit::bracket_search(settings, probe);
        } catch (const ProbeFailure& failure) {
            outcome.search.failure = failure.what();
        }
        block.points.push_back(outcome);
        if (!outcome.search.found) {
            block.failure = point_text(plan, point) + " at " + corner.name + ": " + outcome.search.failure;
            return block;
        }
        done[point.rising][point.row][point.column] = outcome.search.value;
    }
    probe_log << std::flush;
    return block;
}

}  // namespace

ConstraintOutcome run_constraint_session(const ConstraintPlan& plan, spice::Cache& cache, spice::IncludeDigest& digest,
                                         const fs::path& run_folder, spice::SessionStats& stats)
{
    if (plan.context == nullptr)
        throw Error("constraint session " + plan.name + " has no cell");
    auto               started = std::chrono::steady_clock::now();
    const CellContext& context = *plan.context;
    spice::Template    deck    = spice::Template::load(plan.template_path);
    std::string        preamble = constraint_preamble(context, deck);
    std::string        version  = spice::ngspice_version();
    std::string        files    = digest.of_deck(preamble, run_folder);

    ConstraintOutcome outcome;
    outcome.name        = plan.name;
    outcome.kind        = plan.kind;
    outcome.rising      = plan.rising;
    outcome.related     = plan.related;
    outcome.constrained = plan.constrained;

    std::vector<std::string> missing, keys;
    for (const auto& name : plan.corners) {
        const Corner& corner = context.config.corner(name);
        std::string   key    = spice::Cache::key(block_key_text(plan, deck, corner), preamble, version, files);
        if (auto records = cache.load(key))
            if (auto block = cached_block(plan, name, *records)) {
                outcome.blocks[name] = *block;
                ++stats.blocks_cached;
                continue;
            }
        missing.push_back(name);
        keys.push_back(key);
    }

    if (!missing.empty()) {
        fs::create_directories(run_folder);
        spice::PipedNgspice ngspice(run_folder, plan.name);
        std::ofstream       probe_log(run_folder / (plan.name + ".probes"), std::ios::trunc);
        double              load_seconds = -1;
        source_preamble(ngspice, run_folder, plan.name, preamble, load_seconds);
        if (load_seconds >= 0)
            stats.load_seconds += load_seconds;
        else
            ++stats.load_unknown;

        for (size_t k = 0; k < missing.size(); ++k) {
            const Corner& corner = context.config.corner(missing[k]);
            ngspice.exchange(constraint_block(context, deck, corner), "block " + corner.name + " of " + plan.name);
            int          probes = 0;
            BlockOutcome block  = search_block(plan, deck, corner, ngspice, probe_log, probes);
            if (block.failure.empty())
                cache.store(keys[k], block_records(corner.name, block));
            outcome.blocks[corner.name] = block;
            outcome.probes += probes;
            ++stats.blocks_simulated;
            stats.points_simulated += probes;
        }
        ngspice.finish();
    }

    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    stats.seconds += outcome.seconds;
    return outcome;
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

namespace {

const ConstraintOutcome& outcome_of(const std::vector<ConstraintOutcome>& outcomes, ConstraintKind kind, bool rising,
                                    const std::string& cell)
{
    for (const auto& outcome : outcomes)
        if (outcome.kind == kind && (kind == ConstraintKind::width || outcome.rising == rising))
            return outcome;
    throw Error("cell " + cell + " has no " + kind_name(kind) + (kind == ConstraintKind::width ? "" : rising ? " rise" : " fall")
                + " search");
}

// Values of one outcome at a corner in library units, by related slew and
// constrained slew; a width takes the greater of both data levels
Eigen::MatrixXd table_values(const CellContext& context, const ConstraintOutcome& outcome, const Corner& corner,
                             const std::string& table)
{
    auto found = outcome.blocks.find(corner.name);
    if (found == outcome.blocks.end())
        throw Error(table + " at " + corner.name + " was not searched");
    const BlockOutcome& block = found->second;
    if (!block.failure.empty())
        throw Error(table + ": " + block.failure);

    auto rows = static_cast<Eigen::Index>(outcome.related.size());
    auto cols = static_cast<Eigen::Index>(outcome.constrained.size());
    Eigen::MatrixXd values = Eigen::MatrixXd::Constant(rows, cols, std::nan(""));
    double unit = context.kit.units().time;
    for (const auto& point : block.points) {
        if (!point.search.found)
            throw Error(table + " " + point.point.id + " at " + corner.name + ": " + point.search.failure);
        double  value = point.search.value * 1e-12 / unit;
        double& cell  = values(static_cast<Eigen::Index>(point.point.row), static_cast<Eigen::Index>(point.point.column));
        cell = std::isnan(cell) ? value : std::max(cell, value);
    }
    for (Eigen::Index i = 0; i < rows; ++i)
        for (Eigen::Index j = 0; j < cols; ++j)
            if (std::isnan(values(i, j)))
                throw Error(table + " at " + corner.name + " has no result at row " + std::to_string(i + 1)
                            + ", column " + std::to_string(j + 1));
    return values;
}

}  // namespace

std::vector<std::pair<std::string, liberty::ConstraintData>> constraint_tables(
    const CellContext& context, const Corner& corner, const std::vector<ConstraintOutcome>& outcomes)
{
    const auto& index = context.cell.constraints;
    if (index.related.empty() && index.pulse.empty())
        return {};
    LatchPins   pins = latch_pins(context);
    std::string cell = context.cell.name;

    std::vector<std::pair<std::string, liberty::ConstraintData>> tables;
    if (!index.related.empty())
        for (ConstraintKind kind : {ConstraintKind::setup, ConstraintKind::hold}) {
            liberty::ConstraintData data;
            data.related_pin = pins.enable;
            data.timing_type = kind == ConstraintKind::setup ? "setup_falling" : "hold_falling";
            data.related     = index.related;
            data.constrained = index.constrained;
            std::string what = "cell " + cell + " pin " + pins.data + " " + data.timing_type;
            data.rise = table_values(context, outcome_of(outcomes, kind, true, cell), corner, what + " rise_constraint");
            data.fall = table_values(context, outcome_of(outcomes, kind, false, cell), corner, what + " fall_constraint");
            tables.emplace_back(pins.data, data);
        }
    if (!index.pulse.empty()) {
        liberty::ConstraintData data;
        data.related_pin = pins.enable;
        data.timing_type = "min_pulse_width";
        data.related     = index.pulse;
        std::string what = "cell " + cell + " pin " + pins.enable + " min_pulse_width rise_constraint";
        data.rise = table_values(context, outcome_of(outcomes, ConstraintKind::width, true, cell), corner, what);
        tables.emplace_back(pins.enable, data);
    }
    return tables;
}

}  // namespace flowell::flow
