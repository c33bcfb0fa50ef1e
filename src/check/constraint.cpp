// ----------------------------------------------------------------------------
// constraint.cpp    Setup, hold and pulse width read back and probed
// ----------------------------------------------------------------------------
#include "check/constraint.hpp"

#include <cmath>
#include <map>

#include <fmt/format.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/constraint.hpp"
#include "liberty/kit.hpp"
#include "liberty/readback.hpp"
#include "liberty/writer.hpp"
#include "spice/interactive.hpp"

namespace flowell::check {

namespace fs = std::filesystem;

using liberty::Group;

namespace {

std::string where_of(const Group& group)
{
    return group.type + " (" + group.name() + ") on line " + std::to_string(group.line);
}

std::string list_text(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + format_value(value);
    return text;
}

flow::ConstraintKind kind_of(const std::string& timing_type)
{
    if (timing_type == "setup_falling")
        return flow::ConstraintKind::setup;
    if (timing_type == "hold_falling")
        return flow::ConstraintKind::hold;
    if (timing_type == "min_pulse_width")
        return flow::ConstraintKind::width;
    throw Error("no constraint check of timing_type " + timing_type);
}

// The one timing group of a pin with this timing_type and related_pin
const Group& constraint_timing(const Group& pin, const std::string& timing_type, const std::string& related_pin,
                               const std::string& what)
{
    const Group* found = nullptr;
    for (const Group* timing : pin.groups_of("timing")) {
        const liberty::Attribute* type    = timing->find_attribute("timing_type");
        const liberty::Attribute* related = timing->find_attribute("related_pin");
        if (type == nullptr || type->text() != timing_type)
            continue;
        if (related == nullptr)
            throw Error(what + " " + where_of(*timing) + " has no related_pin");
        if (related->text() != related_pin)
            continue;
        if (found != nullptr)
            throw Error(what + " has two " + timing_type + " groups related to " + related_pin + ", on lines "
                        + std::to_string(found->line) + " and " + std::to_string(timing->line));
        found = timing;
    }
    if (found == nullptr)
        throw Error(what + " has no " + timing_type + " group related to " + related_pin);
    return *found;
}

// A pulse-width table: index_1 and one row of values, no index_2
WrittenConstraint read_pulse(const Group& table)
{
    WrittenConstraint written;
    std::string where = where_of(table);
    if (table.find_attribute("index_2") != nullptr)
        throw Error(where + " has an index_2, which a pulse width has not");
    written.index_1 = liberty::parse_list(table.attribute("index_1").text(), where + " index_1");
    const liberty::Attribute& values = table.attribute("values");
    if (values.values.size() != 1)
        throw Error(where + " has " + std::to_string(values.values.size()) + " rows of values; a pulse width has one");
    auto row = liberty::parse_list(values.values.front().text, where + " values");
    if (row.size() != written.index_1.size())
        throw Error(where + " has " + std::to_string(row.size()) + " values for " + std::to_string(written.index_1.size())
                    + " slews");
    written.values.resize(static_cast<Eigen::Index>(row.size()), 1);
    for (size_t k = 0; k < row.size(); ++k)
        written.values(static_cast<Eigen::Index>(k), 0) = row[k];
    return written;
}

}  // namespace

std::string WrittenConstraint::name() const
{
    return pin + " " + timing_type + " " + (rising ? "rise_constraint" : "fall_constraint");
}

// ----------------------------------------------------------------------------
// Library side
// ----------------------------------------------------------------------------

std::vector<WrittenConstraint> read_constraints(const Group& cell, const flow::CellContext& context)
{
    const auto&     index = context.cell.constraints;
    flow::LatchPins pins  = flow::latch_pins(context);

    struct Wanted {
        std::string pin;
        std::string timing_type;
        bool        rising;
    };
    std::vector<Wanted> wanted;
    if (!index.related.empty())
        for (const char* type : {"setup_falling", "hold_falling"})
            for (bool rising : {true, false})
                wanted.push_back({pins.data, type, rising});
    if (!index.pulse.empty())
        wanted.push_back({pins.enable, "min_pulse_width", true});
    if (wanted.empty())
        throw Error("cell " + context.cell.name + " has no constraint tables in the kit to check");

    std::vector<WrittenConstraint> tables;
    for (const auto& item : wanted) {
        std::string what = "cell " + cell.name() + " pin " + item.pin;
        const Group* pin = cell.find_group("pin", item.pin);
        if (pin == nullptr)
            throw Error("cell " + cell.name() + " has no pin " + item.pin);
        const Group& timing = constraint_timing(*pin, item.timing_type, pins.enable, what);

        std::string type   = item.rising ? "rise_constraint" : "fall_constraint";
        auto        groups = timing.groups_of(type);
        if (groups.size() != 1)
            throw Error(what + " " + item.timing_type + " " + where_of(timing) + " has " + std::to_string(groups.size())
                        + " " + type + " tables; it needs one");
        const Group& table = *groups.front();

        WrittenConstraint written;
        bool pulse = item.timing_type == "min_pulse_width";
        if (pulse) {
            written = read_pulse(table);
        } else {
            fit::Table read = liberty::read_table(table);
            written.index_1 = read.index_1;
            written.index_2 = read.index_2;
            written.values  = read.values;
        }
        written.pin         = item.pin;
        written.related_pin = pins.enable;
        written.timing_type = item.timing_type;
        written.rising      = item.rising;
        written.where       = what + " " + where_of(table);

        const auto& kit_1 = pulse ? index.pulse : index.related;
        if (written.index_1 != kit_1 || (!pulse && written.index_2 != index.constrained))
            throw Error(written.where + " has the index (" + list_text(written.index_1) + "; "
                        + list_text(written.index_2) + "), unlike the kit's constraint index (" + list_text(kit_1)
                        + "; " + (pulse ? "" : list_text(index.constrained)) + ")");
        for (Eigen::Index i = 0; i < written.values.rows(); ++i)
            for (Eigen::Index j = 0; j < written.values.cols(); ++j)
                if (!std::isfinite(written.values(i, j)))
                    throw Error(written.where + " holds a value that is not a number");
        tables.push_back(written);
    }
    return tables;
}

// ----------------------------------------------------------------------------
// Simulation side
// ----------------------------------------------------------------------------

std::vector<CheckRow> constraint_rows(const flow::CellContext& context,
                                      const std::vector<std::pair<std::string, WrittenConstraint>>& tables,
                                      const fs::path& run_folder)
{
    if (tables.empty())
        throw Error("cell " + context.cell.name + ": no constraint table to check");
    for (const auto& [corner_name, table] : tables)
        context.config.corner(corner_name);
    const double unit = context.kit.units().time;

    spice::Template     deck = spice::Template::load(context.decks_folder + "/constraint.sp");
    std::string         name = context.cell.name + "__constraint_check";
    spice::PipedNgspice ngspice(run_folder, name);
    double              load_seconds = -1;
    flow::source_preamble(ngspice, run_folder, name, flow::constraint_preamble(context, deck), load_seconds);

    std::vector<CheckRow> rows;
    int                   count = 0;
    for (const auto& corner : context.config.corners) {
        std::vector<const WrittenConstraint*> here;
        for (const auto& [corner_name, table] : tables)
            if (corner_name == corner.name)
                here.push_back(&table);
        if (here.empty())
            continue;
        ngspice.exchange(flow::constraint_block(context, deck, corner), "block " + corner.name + " of " + name);

        // one probe, judged by the searches' classifier
        auto run = [&](const flow::ProbeDrawing& probe, const flow::ProbeJudgement& judgement) {
            std::string id = "c" + std::to_string(++count);
            spice::Record record = flow::run_probe(ngspice, flow::render_probe(deck, context, corner, probe, id),
                                                   corner.name, id);
            try {
                flow::check_separation(record, probe.separation);
                return flow::probe_held(record, judgement);
            } catch (const flow::ProbeFailure& failure) {
                throw Error(std::string(failure.what()) + "; transcript " + ngspice.transcript().string());
            }
        };
        std::map<std::pair<double, bool>, double> references;    // by data slew and edge

        for (const WrittenConstraint* table : here) {
            flow::ConstraintKind kind   = kind_of(table->timing_type);
            bool                 width  = kind == flow::ConstraintKind::width;
            size_t               row    = table->index_1.size() / 2;
            size_t               column = width ? 0 : table->index_2.size() / 2;
            double value = table->values(static_cast<Eigen::Index>(row), static_cast<Eigen::Index>(column));
            double value_ps = value * unit * 1e12;
            std::string point = width ? fmt::format("at {} ns", format_value(table->index_1[row]))
                                      : fmt::format("at {} ns, {} ns", format_value(table->index_1[row]),
                                                    format_value(table->index_2[column]));

            std::vector<bool> levels = width ? std::vector<bool>{true, false} : std::vector<bool>{table->rising};
            for (int side : {1, -1}) {
                std::vector<std::pair<bool, bool>> results;    // (level, held)
                double separation_ps = value_ps + side * constraint_margin_ps;
                for (bool level : levels) {
                    flow::ProbeDrawing probe;
                    probe.kind             = kind;
                    probe.rising           = level;
                    probe.related_slew     = table->index_1[row];
                    probe.constrained_slew = width ? 0.0 : table->index_2[column];
                    probe.separation       = separation_ps * 1e-12;
                    flow::ProbeJudgement judgement = flow::probe_judgement(context, corner, kind, level);
                    if (kind == flow::ConstraintKind::setup) {
                        auto found = references.find({probe.constrained_slew, level});
                        if (found == references.end()) {
                            flow::ProbeDrawing unviolated;
                            unviolated.rising           = level;
                            unviolated.reference        = true;
                            unviolated.related_slew     = probe.related_slew;
                            unviolated.constrained_slew = probe.constrained_slew;
                            std::string   id    = "c" + std::to_string(++count);
                            spice::Record record = flow::run_probe(
                                ngspice, flow::render_probe(deck, context, corner, unviolated, id), corner.name, id);
                            double delay;
                            try {
                                delay = flow::reference_delay(record, judgement);
                            } catch (const flow::ProbeFailure& failure) {
                                throw Error(std::string(failure.what()) + "; transcript "
                                            + ngspice.transcript().string());
                            }
                            found = references.emplace(std::make_pair(probe.constrained_slew, level), delay).first;
                        }
                        judgement.reference_delay = found->second;
                    }
                    results.emplace_back(level, run(probe, judgement));
                }

                CheckRow row_out;
                row_out.figure  = "constraint";
                row_out.cell    = context.cell.name;
                row_out.corner  = corner.name;
                row_out.liberty = value;
                row_out.ngspice = separation_ps * 1e-12 / unit;
                std::string sign = side > 0 ? "+" : "-";
                std::string base = table->name() + " " + point + " " + sign + format_value(constraint_margin_ps) + " ps";
                if (side > 0) {
                    // every data level must hold
                    for (const auto& [level, held] : results) {
                        CheckRow each = row_out;
                        each.item = base + (width ? std::string(" D ") + (level ? "high" : "low") : "");
                        each.pass = held;
                        each.note = held ? "held" : "lost, must hold";
                        rows.push_back(each);
                    }
                } else {
                    // lost at the data level that sets the width, so at one
                    std::string outcomes;
                    bool        lost = false;
                    for (const auto& [level, held] : results) {
                        outcomes += (outcomes.empty() ? "" : ", ") + std::string(width ? (level ? "D high " : "D low ") : "")
                                    + (held ? "held" : "lost");
                        lost = lost || !held;
                    }
                    row_out.item = base;
                    row_out.pass = lost;
                    row_out.note = outcomes + (lost ? "" : ", must be lost");
                    rows.push_back(row_out);
                }
            }
        }
    }
    ngspice.finish();
    return rows;
}

// ----------------------------------------------------------------------------
// Check
// ----------------------------------------------------------------------------

std::vector<CheckRow> constraint_check(const CheckOptions& options, const std::string& cell)
{
    Config             config  = read_config(options.config_path);
    liberty::KitHeader kit     = liberty::KitHeader::read(config.kit_header);
    flow::CellContext  context = flow::make_context(config, kit, cell, options.decks_folder);

    std::vector<std::pair<std::string, WrittenConstraint>> tables;
    for (const auto& corner : config.corners) {
        std::string name = liberty::library_name(config.library_name, corner);
        fs::path    path = fs::path(options.library_folder) / corner.name / (name + ".lib");
        if (!fs::exists(path))
            throw Error("no library " + path.string() + " for corner " + corner.name);
        try {
            Group library = liberty::parse_file(path.string());
            for (auto& table : read_constraints(liberty::library_cell(library, cell), context))
                tables.emplace_back(corner.name, table);
        } catch (const std::exception& error) {
            throw Error(path.string() + ": " + error.what());
        }
    }
    return constraint_rows(context, tables, fs::path(options.run_folder) / cell);
}

}  // namespace flowell::check
