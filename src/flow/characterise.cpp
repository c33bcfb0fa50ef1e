// ----------------------------------------------------------------------------
// characterise.cpp    One cell at every corner, and its grid refinement
// ----------------------------------------------------------------------------
#include "flow/characterise.hpp"

#include <atomic>
#include <functional>
#include <memory>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <numeric>
#include <optional>
#include <thread>

#include <fmt/format.h>

#include "check/receiver.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "fit/grid.hpp"
#include "fit/refine.hpp"
#include "flow/arcs.hpp"
#include "flow/constraint.hpp"
#include "flow/plan.hpp"
#include "flow/pool.hpp"
#include "liberty/writer.hpp"
#include "measure/current.hpp"
#include "measure/measure.hpp"
#include "spice/runner.hpp"

namespace flowell::flow {

namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Sessions on workers
// ----------------------------------------------------------------------------

struct SessionOutcome {
    std::map<std::string, spice::BlockResult> blocks;
    std::string                               failure;    // the whole session
};

std::string cache_folder(const Options& options)
{
    if (!options.cache_folder.empty())
        return options.cache_folder;
    if (const char* folder = std::getenv("FLOWELL_CACHE"))
        return folder;
    return "build/cache";
}

// A session's size for the pool's order: its points over every block
size_t plan_points(const spice::SessionPlan& plan)
{
    size_t points = 0;
    for (const auto& block : plan.blocks)
        points += block.points.size();
    return points;
}

// One pool runs every plan and every constraint search, the longest first,
// one run folder a worker. Task k is plan k, or search k less the plans'
// count; done(k) runs on the worker that finished task k.
void run_sessions(const Options& options, const std::vector<spice::SessionPlan>& plans, spice::SessionStats& total,
                  std::vector<SessionOutcome>& outcomes, const std::function<void(size_t)>& done = {},
                  const std::vector<ConstraintPlan>& searches = {},
                  std::vector<ConstraintOutcome>* search_outcomes = nullptr,
                  std::vector<std::string>* search_failures = nullptr)
{
    spice::Cache         cache(cache_folder(options));
    spice::IncludeDigest digest;
    std::mutex           mutex;
    outcomes.assign(plans.size(), SessionOutcome{});
    if (search_outcomes != nullptr)
        search_outcomes->assign(searches.size(), ConstraintOutcome{});
    if (search_failures != nullptr)
        search_failures->assign(searches.size(), std::string{});

    std::vector<size_t> sizes;
    for (const auto& plan : plans)
        sizes.push_back(spice::pool_size(plan));
    for (const auto& search : searches)
        sizes.push_back(constraint_plan_size(search));

    auto run = [&](size_t k, int worker) {
        fs::path            folder = fs::path(options.run_folder) / ("w" + std::to_string(worker));
        spice::SessionStats stats;
        bool                search = k >= plans.size();
        size_t              s      = search ? k - plans.size() : 0;
        try {
            if (search)
                (*search_outcomes)[s] = run_constraint_session(searches[s], cache, digest, folder, stats);
            else
                outcomes[k].blocks = spice::run_session(plans[k], cache, digest, folder, stats);
        } catch (const std::exception& error) {
            (search ? (*search_failures)[s] : outcomes[k].failure) = error.what();
        }
        {
            std::lock_guard<std::mutex> lock(mutex);
            total.blocks_simulated += stats.blocks_simulated;
            total.blocks_cached    += stats.blocks_cached;
            total.points_simulated += stats.points_simulated;
            total.seconds          += stats.seconds;
            total.load_seconds     += stats.load_seconds;
            total.load_unknown     += stats.load_unknown;
            std::string loading = stats.load_unknown > 0 ? "model loading not printed"
                                                         : fmt::format("{:.1f} s loading models", stats.load_seconds);
            std::string name = search ? searches[s].name : plans[k].name;
            std::cout << fmt::format("flowell: {} {} blocks simulated ({} points), {} from the cache, {}, {:.1f} s\n",
                                     name, stats.blocks_simulated, stats.points_simulated, stats.blocks_cached,
                                     loading, stats.seconds)
                      << std::flush;
        }
        if (done && spice::interrupted() == 0)
            done(k);
    };
    run_pool(options.jobs, sizes, run, [] { return spice::interrupted() != 0; });
}

// ----------------------------------------------------------------------------
// Loading
// ----------------------------------------------------------------------------

struct Loaded {
    Config             config;
    liberty::KitHeader kit;
};

Loaded load(const Options& options)
{
    Loaded loaded{read_config(options.config_path), {}};
    loaded.kit = liberty::KitHeader::read(loaded.config.kit_header);
    return loaded;
}

std::vector<TablePoint> grid_points(const fit::Grid& grid)
{
    std::vector<TablePoint> points;
    for (double slew : grid.index_1)
        for (double load : grid.index_2)
            points.emplace_back(slew, load);
    return points;
}

const Arc& arc_of_input(const std::vector<Arc>& arcs, const std::string& pin, const std::string& cell)
{
    for (const auto& arc : arcs)
        if (arc.related_pin == pin)
            return arc;
    throw Error("cell " + cell + " input " + pin + " drives no arc, so its capacitance has no side state");
}

// The slowest slew of the grid below a bound, by its place in index_1
size_t input_slew_index(const fit::Grid& grid, double below)
{
    size_t chosen = grid.index_1.size();
    for (size_t k = 0; k < grid.index_1.size(); ++k)
        if (grid.index_1[k] < below)
            chosen = k;
    if (chosen == grid.index_1.size())
        throw Error("no slew of the grid lies below " + format_value(below) + " ns");
    return chosen;
}

// ----------------------------------------------------------------------------
// Tables from records
// ----------------------------------------------------------------------------

// Static power of every leakage state of one corner, watts, in the order of
// leakage_states
struct StatePowers {
    std::vector<LeakageState> states;
    std::vector<double>       watts;
};

double state_power(const StatePowers& powers, const State& inputs, const std::string& pin, bool level,
                   const std::string& cell)
{
    const LeakageState& state = leakage_state_of(powers.states, inputs, {{pin, level}}, cell);
    return powers.watts.at(static_cast<size_t>(&state - powers.states.data()));
}

measure::SupplyVoltages supply_voltages(const Corner& corner)
{
    return {corner.vpwr, corner.kapwr(), corner.vgnd(), corner.vpb(), corner.vnb()};
}

void fill_timing(const CellContext& context, const Corner& corner, const Arc& arc, const fit::Grid& grid,
                 const spice::BlockResult& block, const StatePowers& powers, liberty::TimingData& timing)
{
    auto rows = static_cast<Eigen::Index>(grid.index_1.size());
    auto cols = static_cast<Eigen::Index>(grid.index_2.size());
    for (fit::Table* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition,
                              &timing.rise_power, &timing.fall_power}) {
        table->index_1 = grid.index_1;
        table->index_2 = grid.index_2;
        table->values.resize(rows, cols);
    }
    const auto& units = context.kit.units();
    double swing  = pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);
    double energy = units.capacitance * units.voltage * units.voltage;
    double ramp_start = context.config.method.start_ns * 1e-9;

    // the states before and after each output edge; a written latch output
    // starts at its written level
    std::map<bool, measure::EdgeLeakage> leakage;
    std::map<bool, std::optional<bool>>  written;
    for (const ArcEdge& edge : arc_edges(arc)) {
        State before = edge.side, after = before;
        before[arc.related_pin] = !edge.input_rising;
        after[arc.related_pin]  = edge.input_rising;
        leakage[edge.output_rising] = {
            state_power(powers, before, arc.pin, !edge.output_rising, context.cell.name),
            state_power(powers, after, arc.pin, edge.output_rising, context.cell.name)};
        written[edge.output_rising] = edge.written;
    }

    size_t k = 0;
    for (Eigen::Index i = 0; i < rows; ++i)
        for (Eigen::Index j = 0; j < cols; ++j, ++k)
            for (bool rising : {true, false}) {
                const auto& record = block.points.at(timing_point_id(k, rising));
                if (written.at(rising))
                    measure::written_start(record, *written.at(rising) ? swing : 0.0, swing,
                                           context.config.method.held_pct, context.config.method.final_rail_pct);
                auto edge = measure::edge_timing(record, rising, context.kit.thresholds(), swing);
                double load = grid.index_2[static_cast<size_t>(j)] * units.capacitance;
                double joules = measure::internal_energy(record, rising, supply_voltages(corner), load, swing,
                                                         leakage.at(rising), context.config.method.final_rail_pct);
                (rising ? timing.cell_rise : timing.cell_fall).values(i, j) = edge.delay / units.time;
                (rising ? timing.rise_transition : timing.fall_transition).values(i, j) = edge.slew / units.time;
                (rising ? timing.rise_power : timing.fall_power).values(i, j) = joules / energy;

                auto current = measure::output_current(record, rising, load, swing, ramp_start);
                liberty::CurrentVectorData vector;
                vector.slew           = grid.index_1[static_cast<size_t>(i)];
                vector.load           = grid.index_2[static_cast<size_t>(j)];
                vector.reference_time = current.reference_time / units.time;
                for (size_t m = 0; m < current.times.size(); ++m) {
                    vector.times.push_back(current.times[m] / units.time);
                    vector.currents.push_back(current.currents[m] / units.current);
                }
                (rising ? timing.output_current_rise : timing.output_current_fall).push_back(vector);
            }

    // OpenSTA keeps one reference_time a slew, the last it reads, so every load
    // of a slew must give the same one
    for (auto* vectors : {&timing.output_current_rise, &timing.output_current_fall})
        for (size_t k = 0; k < vectors->size(); ++k) {
            auto&  vector = (*vectors)[k];
            double first  = (*vectors)[k - k % static_cast<size_t>(cols)].reference_time;
            if (std::abs(vector.reference_time - first) > 1e-15 / units.time)
                throw Error(fmt::format("cell {} arc {}: the input crossed its threshold at {} and {} at one slew",
                                        context.cell.name, arc.name(), format_value(first),
                                        format_value(vector.reference_time)));
            vector.reference_time = first;
        }
}

// The four receiver tables of one input session's block, in library units
check::ReceiverTables receiver_tables(const spice::BlockResult& block, const fit::Grid& grid, double swing,
                                      double unit)
{
    check::ReceiverTables tables;
    for (size_t k = 0; k < grid.index_1.size(); ++k)
        for (bool rising : {true, false}) {
            auto  receiver = measure::receiver_capacitance(block.points.at(input_point_id(k, rising)), rising, swing);
            auto& first    = rising ? tables.first_rise : tables.first_fall;
            auto& second   = rising ? tables.second_rise : tables.second_fall;
            first.index.push_back(grid.index_1[k]);
            first.values.push_back(receiver.first / unit);
            second.index.push_back(grid.index_1[k]);
            second.values.push_back(receiver.second / unit);
        }
    return tables;
}

// Why a pin's receiver capacitance is left out at each corner where its
// tables miss the receiver check on either edge at any drive, by pin and corner
using LeftOut = std::map<std::string, std::map<std::string, std::string>>;

LeftOut receiver_left_out(const Options& options, const CellContext& context, const std::vector<Arc>& arcs,
                        const fit::Grid& grid, const std::vector<SessionOutcome>& input_outcomes)
{
    const Method&        method = context.config.method;
    const auto&          units  = context.kit.units();
    spice::Cache         cache(cache_folder(options));
    spice::IncludeDigest digest;
    LeftOut              left_out;
    size_t        session = 0;
    for (const liberty::Pin* input : context.cell.inputs()) {
        const SessionOutcome&              outcome = input_outcomes.at(session++);
        std::vector<check::ReceiverCorner> corners;
        for (const auto& corner : context.config.corners) {
            auto found = outcome.blocks.find(corner.name);
            if (!outcome.failure.empty() || found == outcome.blocks.end() || !found->second.ok())
                continue;    // the corner fails with its session's own message
            check::ReceiverCorner stated;
            stated.corner      = corner;
            stated.units       = units;
            stated.thresholds  = context.kit.thresholds();
            stated.load        = grid.index_2.at(static_cast<size_t>(method.input_load_index - 1));
            stated.drives_rise = check::receiver_drives(grid.index_1, "cell " + context.cell.name + " grid");
            stated.drives_fall = stated.drives_rise;
            try {
                stated.tables = receiver_tables(found->second, grid, pin_voltage(corner, input->related_power_pin),
                                                units.capacitance);
            } catch (const Error&) {
                continue;    // the corner fails with the same message when its library is written
            }
            corners.push_back(stated);
        }
        if (corners.empty())
            continue;

        fs::path folder = fs::path(options.run_folder) / context.cell.name / "receiver";
        auto     rows   = check::receiver_rows(context, arc_of_input(arcs, input->name, context.cell.name), corners,
                                               folder, cache, digest);
        for (const auto& [corner, why] : check::receiver_misses(rows))
            left_out[input->name][corner] = why;
    }
    return left_out;
}


// ----------------------------------------------------------------------------
// Cells on the pool
// ----------------------------------------------------------------------------

// A timing session of more points than this, over every block, is split by
// input edge, which costs one more model load
const size_t split_points = 1000;

// The sessions of one side state of one arc, one or split by edge
struct TimingSessions {
    Arc                 arc;        // chosen is the side state
    std::vector<size_t> plans;
};

struct CellJob {
    std::string                              name;
    std::unique_ptr<CellContext>             context;
    fit::Grid                                grid;
    std::vector<Arc>                         arcs;
    std::vector<std::vector<TimingSessions>> timing;    // by arc, then side state
    std::vector<size_t>                      inputs;    // one plan an input pin
    size_t                                   leakage = 0;
    std::vector<size_t>                      searches;  // constraint searches, by their own index
    std::atomic<size_t>                      remaining{0};
    int                                      failed = 0;
    bool                                     left_out = false;
};

// The outcome of sessions split by edge, their blocks merged by corner
SessionOutcome merged_outcome(const std::vector<SessionOutcome>& outcomes, const std::vector<size_t>& plans)
{
    SessionOutcome merged;
    for (size_t k : plans) {
        const SessionOutcome& part = outcomes.at(k);
        if (merged.failure.empty() && !part.failure.empty())
            merged.failure = part.failure;
        for (const auto& [corner, block] : part.blocks) {
            auto [found, fresh] = merged.blocks.emplace(corner, block);
            if (fresh)
                continue;
            spice::BlockResult& into = found->second;
            if (into.ok() && !block.ok())
                into.failure = block.failure;
            for (const auto& [id, record] : block.points)
                into.points.emplace(id, record);
        }
    }
    for (size_t k : plans)
        for (auto& [corner, block] : merged.blocks)
            if (outcomes.at(k).failure.empty() && outcomes.at(k).blocks.count(corner) == 0 && block.ok())
                block.failure = "no block " + corner + " in one half of the session";
    return merged;
}

// The sum of cell_rise and cell_fall over the grid at one corner, for the
// choice of the slowest side state
double delay_sum(const CellContext& context, const Corner& corner, const Arc& arc, const fit::Grid& grid,
                 const spice::BlockResult& block)
{
    double swing = pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);
    double sum   = 0;
    for (size_t k = 0; k < grid.index_1.size() * grid.index_2.size(); ++k)
        for (bool rising : {true, false})
            sum += measure::edge_timing(block.points.at(timing_point_id(k, rising)), rising, context.kit.thresholds(),
                                        swing).delay;
    return sum;
}

void remove_outputs(const Options& options, const std::string& cell, const Corner& corner)
{
    std::error_code ignored;
    fs::remove(fs::path(options.out_folder) / corner.name / (cell + ".lib"), ignored);
}

// Reads the grid and plans the sessions; a grid that misses leaves the cell out
void plan_cell(const Options& options, const Loaded& loaded, CellJob& job, std::vector<spice::SessionPlan>& plans,
               std::vector<ConstraintPlan>& searches)
{
    const std::string& cell = job.name;
    job.context = std::make_unique<CellContext>(make_context(loaded.config, loaded.kit, cell, options.decks_folder));
    const CellContext& context = *job.context;
    job.grid = fit::read_grid(options.grids_folder + "/" + cell + ".toml");
    const fit::Grid& grid = job.grid;
    if (grid.cell != cell)
        throw Error(options.grids_folder + "/" + cell + ".toml: holds the grid of " + grid.cell);
    if (grid.kit_index_1 != context.cell.index_1 || grid.kit_index_2 != context.cell.index_2)
        throw Error(options.grids_folder + "/" + cell + ".toml: was refined from another kit index; run make grids");

    if (grid.misses()) {
        for (const auto& corner : loaded.config.corners)
            remove_outputs(options, cell, corner);
        std::string tables;
        for (const auto& table : grid.missed_tables())
            tables += " [" + table + "]";
        std::cout << "flowell: " << cell << " is left out: its grid misses the bound between points in" << tables
                  << "\n";
        job.left_out = true;
        return;
    }

    const Method& method = loaded.config.method;
    if (method.input_load_index > static_cast<int>(grid.index_2.size()))
        throw Error(loaded.config.path + ": method.input_load_index lies beyond the grid");
    input_slew_index(grid, method.input_slew_below_ns);

    // timing: every side state of every arc, split by edge when long
    job.arcs = cell_arcs(context.cell);
    auto points = grid_points(grid);
    size_t first = plans.size();
    for (const auto& arc : job.arcs) {
        std::vector<TimingSessions> sides;
        for (size_t side = 0; side < arc.side_states.size(); ++side) {
            TimingSessions sessions;
            sessions.arc        = arc;
            sessions.arc.chosen = side;
            auto whole = timing_session(context, sessions.arc, points);
            if (plan_points(whole) > split_points) {
                for (Edges edges : {Edges::rising, Edges::falling}) {
                    sessions.plans.push_back(plans.size());
                    plans.push_back(timing_session(context, sessions.arc, points, edges));
                }
            } else {
                sessions.plans.push_back(plans.size());
                plans.push_back(whole);
            }
            sides.push_back(sessions);
        }
        job.timing.push_back(sides);
    }

    // input pins and leakage
    double load = grid.index_2[static_cast<size_t>(method.input_load_index - 1)];
    for (const liberty::Pin* input : context.cell.inputs()) {
        job.inputs.push_back(plans.size());
        plans.push_back(input_session(context, arc_of_input(job.arcs, input->name, cell), grid.index_1, load));
    }
    job.leakage = plans.size();
    plans.push_back(leakage_session(context));

    // constraint searches of a latch
    size_t first_search = searches.size();
    for (auto& search : constraint_plans(context)) {
        job.searches.push_back(searches.size());
        searches.push_back(std::move(search));
    }
    job.remaining = plans.size() - first + searches.size() - first_search;
}

// Measures, checks the receiver capacitance and writes every corner whose
// sessions passed; returns the corners that failed
int write_cell(const Options& options, const Loaded& loaded, CellJob& job, const std::vector<SessionOutcome>& all,
               const std::vector<ConstraintOutcome>& search_all, const std::vector<std::string>& search_failures)
{
    const std::string& cell    = job.name;
    const CellContext& context = *job.context;
    const fit::Grid&   grid    = job.grid;
    const Method&      method  = loaded.config.method;
    size_t             slew    = input_slew_index(grid, method.input_slew_below_ns);

    std::vector<std::vector<SessionOutcome>> timing;
    for (const auto& sides : job.timing) {
        std::vector<SessionOutcome> outcomes;
        for (const auto& sessions : sides)
            outcomes.push_back(merged_outcome(all, sessions.plans));
        timing.push_back(outcomes);
    }
    std::vector<SessionOutcome> inputs;
    for (size_t k : job.inputs)
        inputs.push_back(all.at(k));
    const SessionOutcome& leakage_outcome = all.at(job.leakage);
    std::vector<ConstraintOutcome> searches;
    std::string                    search_failure;
    for (size_t k : job.searches) {
        searches.push_back(search_all.at(k));
        if (search_failure.empty() && !search_failures.at(k).empty())
            search_failure = search_failures.at(k);
    }

    // receiver capacitance that misses its check at a corner is left out there;
    // a check that can't run fails the cell, and no earlier library stays
    LeftOut left_out;
    try {
        left_out = receiver_left_out(options, context, job.arcs, grid, inputs);
    } catch (const spice::Interrupted&) {
        return static_cast<int>(loaded.config.corners.size());
    } catch (const std::exception& error) {
        for (const auto& corner : loaded.config.corners)
            remove_outputs(options, cell, corner);
        std::cerr << "flowell: " << cell << " failed: the receiver check could not run: " << error.what() << "\n";
        return static_cast<int>(loaded.config.corners.size());
    }

    auto states = leakage_states(context.cell);
    int  failed = 0;
    for (const auto& corner : loaded.config.corners) {
        if (spice::interrupted() != 0)
            return failed;
        try {
            auto block_of = [&](const SessionOutcome& outcome) -> const spice::BlockResult& {
                if (!outcome.failure.empty())
                    throw Error(outcome.failure);
                const auto& block = outcome.blocks.at(corner.name);
                if (!block.ok())
                    throw Error(block.failure);
                return block;
            };

            liberty::CellData data;
            data.interface = &context.cell;
            data.max_slew  = grid.index_1.back();

            // leakage first, because every edge's internal energy subtracts it
            const auto& leakage = block_of(leakage_outcome);
            const liberty::Pin& out = *context.cell.outputs().front();
            double      out_swing = pin_voltage(corner, out.related_power_pin);
            StatePowers powers;
            powers.states = states;
            for (size_t k = 0; k < states.size(); ++k) {
                const auto& record = leakage.points.at("state" + std::to_string(k));
                double power = measure::leakage_power(record, states[k].outputs.at(out.name), out_swing);
                powers.watts.push_back(power);
                data.leakage.push_back({states[k].when, power / loaded.kit.units().power});
            }

            // each arc at its slowest side state
            liberty::PinData output;
            output.name = job.arcs.front().pin;
            for (size_t a = 0; a < job.arcs.size(); ++a) {
                std::vector<double> sums;
                for (size_t side = 0; side < timing[a].size(); ++side)
                    sums.push_back(timing[a].size() == 1
                                       ? 0.0
                                       : delay_sum(context, corner, job.timing[a][side].arc, grid,
                                                   block_of(timing[a][side])));
                size_t     side = slowest_side_state(sums, job.arcs[a].name());
                const Arc& arc  = job.timing[a][side].arc;

                liberty::TimingData data_arc;
                data_arc.related_pin  = arc.related_pin;
                data_arc.timing_sense = arc.timing_sense;
                data_arc.timing_type  = arc.timing_type;
                data_arc.when         = arc_when(arc, context.cell);
                fill_timing(context, corner, arc, grid, block_of(timing[a][side]), powers, data_arc);
                output.timings.push_back(data_arc);
            }
            data.pins.push_back(output);

            // constraints by pin; a failed search fails the corner
            if (!search_failure.empty())
                throw Error(search_failure);
            std::vector<std::pair<std::string, liberty::ConstraintData>> constraints;
            if (!searches.empty())
                constraints = constraint_tables(context, corner, searches);

            size_t session = 0;
            for (const liberty::Pin* input : context.cell.inputs()) {
                const auto& block = block_of(inputs.at(session++));
                double swing = pin_voltage(corner, input->related_power_pin);
                double unit  = loaded.kit.units().capacitance;

                // a written latch output must start each such edge at its level
                const Arc& arc = arc_of_input(job.arcs, input->name, cell);
                for (const ArcEdge& edge : input_edges(arc))
                    if (edge.written)
                        for (size_t k = 0; k < grid.index_1.size(); ++k)
                            measure::written_start(block.points.at(input_point_id(k, edge.input_rising)),
                                                   *edge.written ? out_swing : 0.0, out_swing, method.held_pct,
                                                   method.final_rail_pct);

                liberty::PinData pin;
                pin.name             = input->name;
                pin.rise_capacitance = measure::pin_capacitance(block.points.at(input_point_id(slew, true)), true,
                                                                swing) / unit;
                pin.fall_capacitance = measure::pin_capacitance(block.points.at(input_point_id(slew, false)), false,
                                                                swing) / unit;
                auto tables = receiver_tables(block, grid, swing, unit);
                pin.receiver_capacitance1_rise = tables.first_rise;
                pin.receiver_capacitance1_fall = tables.first_fall;
                pin.receiver_capacitance2_rise = tables.second_rise;
                pin.receiver_capacitance2_fall = tables.second_fall;
                if (left_out.count(input->name) > 0 && left_out.at(input->name).count(corner.name) > 0) {
                    pin.receiver_left_out = true;
                    std::cout << fmt::format("flowell: {} pin {} receiver capacitance left out at {}: {} (bound {}%)\n",
                                             cell, input->name, corner.name, left_out.at(input->name).at(corner.name),
                                             check::receiver_bound_pct);
                }
                for (const auto& [pin_name, constraint] : constraints)
                    if (pin_name == input->name)
                        pin.constraints.push_back(constraint);
                data.pins.push_back(pin);
            }

            std::string name = liberty::library_name(loaded.config.library_name, corner);
            std::string comment = "Generated by flowell characterise from ngspice runs of the kit netlist at "
                                  + corner.name + "; do not edit.";
            auto library = liberty::library_group(loaded.kit, corner, name, {data}, comment);
            write_file_atomic(fs::path(options.out_folder) / corner.name / (cell + ".lib"), liberty::write(library));
        } catch (const std::exception& error) {
            remove_outputs(options, cell, corner);
            std::cerr << "flowell: " << cell << " failed at " << corner.name << ": " << error.what() << "\n";
            ++failed;
        }
    }
    return failed;
}

}  // namespace

// ----------------------------------------------------------------------------
// Characterise
// ----------------------------------------------------------------------------

int characterise(const Options& options, const std::vector<std::string>& cells)
{
    Loaded loaded = load(options);
    const std::vector<std::string>& names = cells.empty() ? loaded.config.cells : cells;

    // every cell's sessions, planned before any runs
    std::vector<std::unique_ptr<CellJob>> jobs;
    std::vector<spice::SessionPlan>       plans;
    std::vector<ConstraintPlan>           searches;
    std::vector<size_t>                   owner;    // the job of each plan
    std::vector<size_t>                   search_owner;
    int                                   failed_cells = 0;
    for (const auto& name : names) {
        auto job  = std::make_unique<CellJob>();
        job->name = name;
        size_t first = plans.size(), first_search = searches.size();
        try {
            plan_cell(options, loaded, *job, plans, searches);
        } catch (const std::exception& error) {
            plans.resize(first);
            searches.erase(searches.begin() + static_cast<std::ptrdiff_t>(first_search), searches.end());
            std::cerr << "flowell: " << name << " failed: " << error.what() << "\n";
            ++failed_cells;
            continue;
        }
        owner.resize(plans.size(), jobs.size());
        search_owner.resize(searches.size(), jobs.size());
        jobs.push_back(std::move(job));
    }

    // the worker that ends a cell's last session writes its libraries
    spice::SessionStats stats;
    std::vector<SessionOutcome> outcomes;
    std::vector<ConstraintOutcome> search_outcomes;
    std::vector<std::string>       search_failures;
    std::mutex output;
    auto done = [&](size_t k) {
        CellJob& job = *jobs.at(k < plans.size() ? owner.at(k) : search_owner.at(k - plans.size()));
        if (--job.remaining > 0)
            return;
        int failed = static_cast<int>(loaded.config.corners.size());
        try {
            failed = write_cell(options, loaded, job, outcomes, search_outcomes, search_failures);
        } catch (const std::exception& error) {
            std::cerr << "flowell: " << job.name << " failed: " << error.what() << "\n";
        }
        std::lock_guard<std::mutex> lock(output);
        job.failed = failed;
        std::cout << fmt::format("flowell: {} done, {} of {} corners written\n", job.name,
                                 loaded.config.corners.size() - static_cast<size_t>(failed),
                                 loaded.config.corners.size())
                  << std::flush;
    };
    run_sessions(options, plans, stats, outcomes, done, searches, &search_outcomes, &search_failures);
    if (int signal = spice::interrupted())
        throw spice::Interrupted(signal);

    for (const auto& job : jobs)
        if (job->failed > 0)
            ++failed_cells;
    std::cout << fmt::format("flowell: {} sessions of {} cells, {} blocks simulated ({} points), {} from the cache, "
                             "{:.1f} session-seconds, {} cells failed\n",
                             plans.size() + searches.size(), names.size(), stats.blocks_simulated, stats.points_simulated,
                             stats.blocks_cached, stats.seconds, failed_cells);
    return failed_cells == 0 ? 0 : 1;
}

int characterise(const Options& options, const std::string& cell)
{
    return characterise(options, std::vector<std::string>{cell});
}

// ----------------------------------------------------------------------------
// Refine
// ----------------------------------------------------------------------------

int refine(const Options& options, const std::string& cell)
{
    Loaded           loaded  = load(options);
    CellContext      context = make_context(loaded.config, loaded.kit, cell, options.decks_folder);
    std::vector<Arc> arcs    = cell_arcs(context.cell);
    int              batch   = 0;

    fit::Simulator simulate = [&](const std::vector<fit::Point>& points) {
        ++batch;
        size_t chunks = static_cast<size_t>(std::max(1, options.jobs));
        chunks = std::min(chunks, points.size());
        std::vector<spice::SessionPlan>      plans;
        std::vector<std::vector<size_t>>     members;
        std::vector<const Arc*>              plan_arcs;
        for (const auto& arc : arcs)
            for (size_t c = 0; c < chunks; ++c) {
                std::vector<TablePoint> chunk;
                std::vector<size_t>     indices;
                for (size_t k = c; k < points.size(); k += chunks) {
                    chunk.push_back(points[k]);
                    indices.push_back(k);
                }
                auto plan = timing_session(context, arc, chunk);
                plan.name += fmt::format("__refine{}_{}", batch, c);
                plans.push_back(plan);
                members.push_back(indices);
                plan_arcs.push_back(&arc);
            }

        spice::SessionStats         stats;
        std::vector<SessionOutcome> outcomes;
        run_sessions(options, plans, stats, outcomes);
        if (int signal = spice::interrupted())
            throw spice::Interrupted(signal);
        std::vector<fit::Sample> samples(points.size());
        for (size_t p = 0; p < plans.size(); ++p) {
            if (!outcomes[p].failure.empty())
                throw Error(outcomes[p].failure);
            const Arc& arc = *plan_arcs[p];
            for (const auto& corner : loaded.config.corners) {
                const auto& block = outcomes[p].blocks.at(corner.name);
                if (!block.ok())
                    throw Error(block.failure);
                double swing = pin_voltage(corner, context.cell.pin(arc.pin).related_power_pin);
                double unit  = loaded.kit.units().time;
                for (size_t m = 0; m < members[p].size(); ++m)
                    for (bool rising : {true, false}) {
                        auto edge = measure::edge_timing(block.points.at(timing_point_id(m, rising)), rising,
                                                         loaded.kit.thresholds(), swing);
                        std::string prefix = corner.name + " " + arc.name() + " ";
                        auto& sample = samples[members[p][m]];
                        sample[prefix + (rising ? "cell_rise" : "cell_fall")]             = edge.delay / unit;
                        sample[prefix + (rising ? "rise_transition" : "fall_transition")] = edge.slew / unit;
                    }
            }
        }
        std::cout << fmt::format("flowell refine: {} batch {}: {} points\n", cell, batch, points.size()) << std::flush;
        return samples;
    };

    fit::Grid grid = fit::refine(cell, context.cell.index_1, context.cell.index_2, simulate, fit::RefineSettings{});
    std::string path = options.grids_folder + "/" + cell + ".toml";
    write_file_atomic(path, fit::write_grid(grid, "flowell refine from the kit's index of " + cell));

    double worst = 0;
    for (const auto& probe : grid.probes)
        worst = std::max(worst, probe.bound_ratio);
    std::cout << fmt::format("flowell refine: {} wrote {} ({} x {} points, {} rounds, worst probe {:.2f} of the bound)\n",
                             cell, path, grid.index_1.size(), grid.index_2.size(), grid.rounds, worst);
    return grid.misses() ? 1 : 0;
}

std::string session_deck(const Options& options, const std::string& cell, const std::string& kind,
                         const std::string& related_pin)
{
    Loaded           loaded  = load(options);
    CellContext      context = make_context(loaded.config, loaded.kit, cell, options.decks_folder);
    std::vector<Arc> arcs    = cell_arcs(context.cell);
    fit::Grid        grid    = fit::read_grid(options.grids_folder + "/" + cell + ".toml");
    const Arc&       arc     = related_pin.empty() ? arcs.front() : arc_of_input(arcs, related_pin, cell);

    spice::SessionPlan plan;
    if (kind == "timing")
        plan = timing_session(context, arc, grid_points(grid));
    else if (kind == "input")
        plan = input_session(context, arc, grid.index_1,
                             grid.index_2.at(static_cast<size_t>(loaded.config.method.input_load_index - 1)));
    else if (kind == "leakage")
        plan = leakage_session(context);
    else
        throw Error("no session kind " + kind + "; timing, input or leakage");

    auto text = spice::render_session(plan);
    std::vector<size_t> all(text.blocks.size());
    std::iota(all.begin(), all.end(), 0);
    return text.deck(all);
}

}  // namespace flowell::flow
