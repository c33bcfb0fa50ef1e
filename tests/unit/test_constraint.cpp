// ----------------------------------------------------------------------------
// test_constraint.cpp    Latch probes, their classifier and tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <memory>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "config/config.hpp"
#include "flow/constraint.hpp"
#include "liberty/kit.hpp"
#include "spice/interactive.hpp"
#include "one_corner_config.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::flow::ConstraintKind;
using flowell::flow::ConstraintOutcome;
using flowell::flow::ProbeDrawing;
using flowell::flow::ProbeFailure;
using flowell::flow::ProbeJudgement;
using flowell::flow::probe_held;
using flowell::flow::pulse_points;
using flowell::spice::Record;

namespace {

const std::string latch  = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string corner = "tt_027C_1v80";

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// The latch at one corner, its configuration in a scratch folder
struct LatchContext {
    flowell::test::ScratchFolder                  scratch;
    std::unique_ptr<flowell::Config>              config;
    std::unique_ptr<flowell::liberty::KitHeader>  kit;
    std::unique_ptr<flowell::flow::CellContext>   context;

    explicit LatchContext(const std::string& cell = latch)
    {
        std::string path = (scratch.path() / "flowell.toml").string();
        flowell::write_file_atomic(path, flowell::test::one_corner_config(cell, corner, "27", "0.0"));
        config  = std::make_unique<flowell::Config>(flowell::read_config(path));
        kit     = std::make_unique<flowell::liberty::KitHeader>(flowell::liberty::KitHeader::read(config->kit_header));
        context = std::make_unique<flowell::flow::CellContext>(flowell::flow::make_context(*config, *kit, cell, "decks"));
    }

    const flowell::Corner& first() const { return config->corners.front(); }
};

// (time, level) pairs of a PWL text
std::vector<std::pair<double, double>> pwl_pairs(const std::string& text)
{
    auto words = flowell::split_whitespace(text);
    std::vector<std::pair<double, double>> pairs;
    for (size_t k = 0; k + 1 < words.size(); k += 2)
        pairs.emplace_back(*flowell::parse_number(words[k]), *flowell::parse_number(words[k + 1]));
    return pairs;
}

// The times at which a PWL crosses a level, in order
std::vector<double> crossings(const std::vector<std::pair<double, double>>& pairs, double level)
{
    std::vector<double> times;
    for (size_t k = 1; k < pairs.size(); ++k) {
        auto [t0, v0] = pairs[k - 1];
        auto [t1, v1] = pairs[k];
        if ((v0 < level && v1 >= level) || (v0 > level && v1 <= level))
            times.push_back(t0 + (t1 - t0) * (level - v0) / (v1 - v0));
    }
    return times;
}

bool strictly_increasing(const std::vector<std::pair<double, double>>& pairs)
{
    for (size_t k = 1; k < pairs.size(); ++k)
        if (!(pairs[k].first > pairs[k - 1].first))
            return false;
    return true;
}

// A linear 0 to 100% edge of ramp seconds, in three points as the kit draws it
std::vector<std::pair<double, double>> linear_edge(double ramp)
{
    return {{0.0, 0.0}, {0.5 * ramp, 0.5}, {ramp, 1.0}};
}

// A record of the keys the classifier reads, at a 1.8 V swing
Record record_of(double v_start, double q_end, double q_max, double q_min, bool crossed, double t_q = 0,
                 double t_d = 0)
{
    Record record;
    record.block  = corner;
    record.id     = "p";
    record.status = "ok";
    record.values = {{"v_start", v_start}, {"q_end", q_end}, {"q_max", q_max}, {"q_min", q_min},
                     {"crossed", crossed ? 1.0 : 0.0}, {"t_q", t_q}, {"t_d", t_d}, {"separation", 0}};
    return record;
}

ProbeJudgement judgement_of(ConstraintKind kind, bool rising, double reference = 0)
{
    ProbeJudgement judgement;
    judgement.kind            = kind;
    judgement.rising          = rising;
    judgement.low             = 0;
    judgement.high            = 1.8;
    judgement.held_pct        = 10;
    judgement.reference_delay = reference;
    judgement.degrade_pct     = 10;
    return judgement;
}

std::string failure_of(const std::function<void()>& run)
{
    try {
        run();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// ----------------------------------------------------------------------------
// Pulse drawing
// ----------------------------------------------------------------------------

TEST(ConstraintPulse, NarrowerThanTheRampIsATriangle)
{
    double ramp = 833.3e-12, width = 300e-12;
    auto   points = pulse_points(linear_edge(ramp), width);
    EXPECT_TRUE(strictly_increasing(points));
    auto half = crossings(points, 0.5);
    ASSERT_EQ(half.size(), 2u);
    EXPECT_NEAR(half[1] - half[0], width, 1e-18);

    double peak = 0;
    for (const auto& [time, level] : points)
        peak = std::max(peak, level);
    EXPECT_NEAR(peak, (ramp + width) / (2 * ramp), 1e-12);
    EXPECT_GT(peak, 0.5);
    EXPECT_LT(peak, 1.0);
    EXPECT_EQ(points.front().second, 0.0);
    EXPECT_EQ(points.back().second, 0.0);
}

TEST(ConstraintPulse, WiderThanTheRampIsFlatAtTheTop)
{
    double ramp = 16.67e-12, width = 150e-12;
    auto   points = pulse_points(linear_edge(ramp), width);
    EXPECT_TRUE(strictly_increasing(points));
    auto half = crossings(points, 0.5);
    ASSERT_EQ(half.size(), 2u);
    EXPECT_NEAR(half[1] - half[0], width, 1e-18);
    int top = 0;
    for (const auto& [time, level] : points)
        top += level == 1.0 ? 1 : 0;
    EXPECT_EQ(top, 2);
}

TEST(ConstraintPulse, ExactlyTheRampHasOnePeakPoint)
{
    double ramp   = 100e-12;
    auto   points = pulse_points(linear_edge(ramp), ramp);
    EXPECT_TRUE(strictly_increasing(points));
    auto half = crossings(points, 0.5);
    ASSERT_EQ(half.size(), 2u);
    EXPECT_NEAR(half[1] - half[0], ramp, 1e-18);
}

TEST(ConstraintPulse, OnePicosecondPeaksJustAboveHalf)
{
    double ramp   = 2500e-12;
    auto   points = pulse_points(linear_edge(ramp), 1e-12);
    EXPECT_TRUE(strictly_increasing(points));
    auto half = crossings(points, 0.5);
    ASSERT_EQ(half.size(), 2u);
    EXPECT_NEAR(half[1] - half[0], 1e-12, 1e-18);
}

TEST(ConstraintPulse, NoWidthIsAnError)
{
    EXPECT_THROW(pulse_points(linear_edge(1e-10), 0), flowell::Error);
}

// ----------------------------------------------------------------------------
// Probe drawing
// ----------------------------------------------------------------------------

TEST(ConstraintDrawing, SetupAndHoldEdgesAreTheirSeparationApart)
{
    LatchContext latch_context;
    for (ConstraintKind kind : {ConstraintKind::setup, ConstraintKind::hold})
        for (double separation : {-300e-12, 0.0, 120e-12, 2e-9})
            for (bool rising : {true, false}) {
                ProbeDrawing probe;
                probe.kind             = kind;
                probe.rising           = rising;
                probe.related_slew     = 1.5;
                probe.constrained_slew = 0.01;
                probe.separation       = separation;
                auto fields = flowell::flow::probe_fields(*latch_context.context, latch_context.first(), probe, "p");
                auto enable = pwl_pairs(fields.at("enable_pwl"));
                auto data   = pwl_pairs(fields.at("data_pwl"));
                ASSERT_TRUE(strictly_increasing(enable));
                ASSERT_TRUE(strictly_increasing(data));
                auto enable_half = crossings(enable, 0.9);
                auto data_half   = crossings(data, 0.9);
                ASSERT_EQ(enable_half.size(), 1u);
                ASSERT_EQ(data_half.size(), 1u);
                double drawn = kind == ConstraintKind::setup ? enable_half[0] - data_half[0]
                                                             : data_half[0] - enable_half[0];
                EXPECT_NEAR(drawn, separation, 1e-16) << flowell::flow::kind_name(kind);
                EXPECT_EQ(enable.front().second, 1.8);    // the latch opens the probe
                EXPECT_EQ(data.front().second, rising ? 0.0 : 1.8);
                EXPECT_EQ(data.back().second, rising ? 1.8 : 0.0);

                // both edges start no earlier than the method's start and end in the window
                double stop = *flowell::parse_number(fields.at("stop"));
                EXPECT_NEAR(std::min(enable[1].first, data[1].first), 0.01e-9, 1e-18);
                EXPECT_NEAR(stop - std::max(enable.back().first, data.back().first), 2e-9, 1e-18);
            }
}

TEST(ConstraintDrawing, WidthFollowsTheWriteAndIsItsWidthWide)
{
    LatchContext latch_context;
    for (double width : {40e-12, 2e-9})
        for (bool rising : {true, false}) {
            ProbeDrawing probe;
            probe.kind         = ConstraintKind::width;
            probe.rising       = rising;
            probe.related_slew = 0.5;
            probe.separation   = width;
            auto   fields = flowell::flow::probe_fields(*latch_context.context, latch_context.first(), probe, "p");
            auto   enable = pwl_pairs(fields.at("enable_pwl"));
            double offset = *flowell::parse_number(fields.at("offset"));
            ASSERT_TRUE(strictly_increasing(enable));
            ASSERT_TRUE(strictly_increasing(pwl_pairs(fields.at("data_pwl"))));
            ASSERT_TRUE(strictly_increasing(pwl_pairs(fields.at("breaks"))));

            // the write pulse before the offset, the probe's pulse after it
            auto half = crossings(enable, 0.9);
            ASSERT_EQ(half.size(), 4u);
            EXPECT_LT(half[1], offset);
            EXPECT_GT(half[2], offset);
            EXPECT_NEAR(half[3] - half[2], width, 2e-15);

            // the data input ends at its level
            EXPECT_EQ(pwl_pairs(fields.at("data_pwl")).back().second, rising ? 1.8 : 0.0);
        }
}

// ----------------------------------------------------------------------------
// Classifier
// ----------------------------------------------------------------------------

TEST(ConstraintClassifier, WidthHoldsWithQJustInsideTheBand)
{
    auto judgement = judgement_of(ConstraintKind::width, true);
    EXPECT_TRUE(probe_held(record_of(0.0, 1.8 - 0.179, 1.8, 0.0, true), judgement));
    EXPECT_FALSE(probe_held(record_of(0.0, 1.8 - 0.181, 1.8, 0.0, true), judgement));

    auto falling = judgement_of(ConstraintKind::width, false);
    EXPECT_TRUE(probe_held(record_of(1.8, 0.179, 1.8, 0.0, true), falling));
    EXPECT_FALSE(probe_held(record_of(1.8, 0.181, 1.8, 0.0, true), falling));
}

TEST(ConstraintClassifier, QAtMidRailAtTheEndIsLost)
{
    EXPECT_FALSE(probe_held(record_of(0.0, 0.9, 1.8, 0.0, true, 1e-9, 0.5e-9),
                            judgement_of(ConstraintKind::setup, true, 1e-9)));
    EXPECT_FALSE(probe_held(record_of(0.0, 0.9, 0.9, 0.0, true), judgement_of(ConstraintKind::width, true)));
    EXPECT_FALSE(probe_held(record_of(0.0, 0.9, 0.9, 0.0, true), judgement_of(ConstraintKind::hold, true)));
}

TEST(ConstraintClassifier, WidthProbeWhoseQStartsAtTheWrongLevelFails)
{
    // Q written low for a rising data input, but it starts high
    std::string why = failure_of([] {
        probe_held(record_of(1.8, 1.8, 1.8, 1.8, false), judgement_of(ConstraintKind::width, true));
    });
    EXPECT_TRUE(contains(why, "Q starts at 1.8 V, not within 10% of the swing of its 0 V level")) << why;
    EXPECT_THROW(probe_held(record_of(0.181, 1.8, 1.8, 0.0, true), judgement_of(ConstraintKind::width, true)),
                 ProbeFailure);
    EXPECT_NO_THROW(probe_held(record_of(0.179, 1.8, 1.8, 0.0, true), judgement_of(ConstraintKind::width, true)));
}

TEST(ConstraintClassifier, HoldHoldsWithTheExcursionJustInsideTheBand)
{
    auto rising = judgement_of(ConstraintKind::hold, true);    // Q stored low
    EXPECT_TRUE(probe_held(record_of(0.0, 0.0, 0.179, -0.01, false), rising));
    EXPECT_FALSE(probe_held(record_of(0.0, 0.0, 0.181, -0.01, false), rising));

    auto falling = judgement_of(ConstraintKind::hold, false);    // Q stored high
    EXPECT_TRUE(probe_held(record_of(1.8, 1.8, 1.81, 1.8 - 0.179, false), falling));
    EXPECT_FALSE(probe_held(record_of(1.8, 1.8, 1.81, 1.8 - 0.181, false), falling));

    // an excursion above the stored rail counts too
    EXPECT_FALSE(probe_held(record_of(1.8, 1.8, 1.8 + 0.181, 1.8, false), falling));
}

TEST(ConstraintClassifier, SetupHoldsWithTheDelayJustInsideItsPushOut)
{
    double reference = 200e-12;
    auto   judgement = judgement_of(ConstraintKind::setup, true, reference);
    double t_d       = 1e-9;
    EXPECT_TRUE(probe_held(record_of(0.0, 1.8, 1.8, 0.0, true, t_d + 219.9e-12, t_d), judgement));
    EXPECT_FALSE(probe_held(record_of(0.0, 1.8, 1.8, 0.0, true, t_d + 220.1e-12, t_d), judgement));

    // and Q within the band of its new level at the end
    EXPECT_TRUE(probe_held(record_of(0.0, 1.8 - 0.179, 1.8, 0.0, true, t_d + 100e-12, t_d), judgement));
    EXPECT_FALSE(probe_held(record_of(0.0, 1.8 - 0.181, 1.8, 0.0, true, t_d + 100e-12, t_d), judgement));

    auto falling = judgement_of(ConstraintKind::setup, false, reference);
    EXPECT_TRUE(probe_held(record_of(1.8, 0.0, 1.8, 0.0, true, t_d + 219.9e-12, t_d), falling));
    EXPECT_FALSE(probe_held(record_of(1.8, 0.0, 1.8, 0.0, true, t_d + 220.1e-12, t_d), falling));
}

TEST(ConstraintClassifier, LostSetupProbeNeedsNoCrossing)
{
    // Q never left its old level: no crossing, and lost
    EXPECT_FALSE(probe_held(record_of(0.0, 0.001, 0.003, -0.006, false), judgement_of(ConstraintKind::setup, true, 1e-10)));
}

TEST(ConstraintClassifier, SetupAtItsNewLevelWithoutACrossingFails)
{
    EXPECT_THROW(probe_held(record_of(0.0, 1.8, 1.8, 0.0, false), judgement_of(ConstraintKind::setup, true, 1e-10)),
                 ProbeFailure);
}

TEST(ConstraintClassifier, MissingKeyFailsNamingTheProbe)
{
    Record record = record_of(0.0, 1.8, 1.8, 0.0, true);
    record.values.erase("q_end");
    std::string why = failure_of([&] { probe_held(record, judgement_of(ConstraintKind::width, true)); });
    EXPECT_TRUE(contains(why, "probe tt_027C_1v80/p has no value q_end")) << why;
}

TEST(ConstraintClassifier, ReferenceRunMustSwitch)
{
    auto judgement = judgement_of(ConstraintKind::setup, true);
    EXPECT_NEAR(flowell::flow::reference_delay(record_of(0.0, 1.8, 1.8, 0.0, true, 1.2e-9, 1e-9), judgement), 200e-12,
                1e-18);
    EXPECT_THROW(flowell::flow::reference_delay(record_of(0.0, 0.0, 0.0, 0.0, false), judgement), ProbeFailure);
}

TEST(ConstraintClassifier, DrawnAndMeasuredSeparationsMustAgree)
{
    Record record = record_of(0.0, 1.8, 1.8, 0.0, true);
    record.values["separation"] = 17e-12;
    EXPECT_NO_THROW(flowell::flow::check_separation(record, 17.04e-12));
    EXPECT_THROW(flowell::flow::check_separation(record, 16.6667e-12), ProbeFailure);
}

// ----------------------------------------------------------------------------
// The output part on a stand-in circuit
// ----------------------------------------------------------------------------

namespace {

// A node q driven by a PWL, as the cell's output would be, in ngspice
struct StandInCircuit {
    flowell::test::ScratchFolder        scratch;
    std::unique_ptr<flowell::spice::PipedNgspice> ngspice;

    StandInCircuit()
    {
        flowell::write_file_atomic(scratch.path() / "q.cir", "stand-in output\n"
                                                              "vq q 0 pwl(0 0 1e-9 0 2e-9 0)\n"
                                                              "rq q 0 1k\n"
                                                              ".option noinit\n"
                                                              ".end\n");
        ngspice = std::make_unique<flowell::spice::PipedNgspice>(scratch.path(), "q");
        ngspice->exchange("set noaskquit\nsource q.cir\n", "the source of q.cir");
    }

    // Q drawn by pwl, then the deck's output part and a record
    Record run(const std::string& pwl, const std::string& id)
    {
        auto deck = flowell::spice::Template::load("decks/constraint.sp");
        flowell::spice::Fields fields = {{"q_node", "q"}, {"q_half", "0.9"}, {"offset", "0"}};
        std::string text = "alter @vq[pwl] = [ " + pwl + " ]\ntran 5e-12 4e-9 0 5e-12\nlet v_start = v(q)[0]\n"
                           + deck.render("output", fields)
                           + "echo flowell POINT block=b id=" + id
                           + " status=ok v_start=$&v_start q_end=$&q_end q_max=$&q_max q_min=$&q_min crossed=$&crossed "
                             "t_q=$&t_q\ndestroy all\n";
        return flowell::flow::run_probe(*ngspice, text, "b", id);
    }
};

}  // namespace

TEST(ConstraintOutput, TheLastOfThreeCrossingsCounts)
{
    StandInCircuit circuit;
    Record record = circuit.run("0 0 1e-9 0 1.1e-9 1.8 1.5e-9 1.8 1.6e-9 0 2e-9 0 2.1e-9 1.8", "three");
    EXPECT_EQ(record.value("crossed"), 1);
    EXPECT_NEAR(record.value("t_q"), 2.05e-9, 1e-13);

    // held by its first crossing, lost by its last
    record.values["t_d"] = 1e-9;
    EXPECT_FALSE(probe_held(record, judgement_of(ConstraintKind::setup, true, 100e-12)));
    EXPECT_TRUE(probe_held(record, judgement_of(ConstraintKind::setup, true, 1000e-12)));
}

TEST(ConstraintOutput, QThatNeverCrossesPrintsNoErrorLine)
{
    StandInCircuit circuit;
    Record record = circuit.run("0 0 1e-9 0 1.1e-9 0.5 1.5e-9 0.2", "low");
    EXPECT_EQ(record.value("crossed"), 0);
    EXPECT_NEAR(record.value("q_end"), 0.2, 1e-9);
    EXPECT_FALSE(probe_held(record, judgement_of(ConstraintKind::setup, true, 100e-12)));
}

TEST(ConstraintOutput, BackwardsPwlFailsNamingItsProbe)
{
    StandInCircuit circuit;
    std::string why = failure_of([&] { circuit.run("0 0 1e-9 0 0.9e-9 1.8", "backwards"); });
    EXPECT_TRUE(contains(why, "probe b/backwards failed")) << why;
    EXPECT_TRUE(contains(why, "non-increasing PWL time points")) << why;
    EXPECT_TRUE(contains(why, "q.transcript")) << why;
}

// ----------------------------------------------------------------------------
// The latch itself
// ----------------------------------------------------------------------------

TEST(ConstraintLatch, LostSetupProbeLeavesNoErrorLine)
{
    LatchContext latch_context;
    const auto&  context = *latch_context.context;
    auto         deck    = flowell::spice::Template::load("decks/constraint.sp");
    fs::path     folder  = latch_context.scratch.path() / "run";
    flowell::spice::PipedNgspice ngspice(folder, "lost");
    double load = -1;
    flowell::flow::source_preamble(ngspice, folder, "lost", flowell::flow::constraint_preamble(context, deck), load);
    ngspice.exchange(flowell::flow::constraint_block(context, deck, latch_context.first()), "block");

    // D rises 1 ns after SLEEP_B has fallen
    ProbeDrawing probe;
    probe.kind             = ConstraintKind::setup;
    probe.related_slew     = 0.5;
    probe.constrained_slew = 0.5;
    probe.separation       = -1e-9;
    auto exchange = ngspice.exchange(flowell::flow::render_probe(deck, context, latch_context.first(), probe, "late"),
                                     "probe late");
    EXPECT_TRUE(exchange.log.errors.empty());
    ASSERT_EQ(exchange.log.records.size(), 1u);
    const Record& record = exchange.log.records.front();
    EXPECT_EQ(record.value("crossed"), 0);
    flowell::flow::check_separation(record, -1e-9);
    auto judgement = flowell::flow::probe_judgement(context, latch_context.first(), ConstraintKind::setup, true);
    judgement.reference_delay = 200e-12;
    EXPECT_FALSE(probe_held(record, judgement));
    ngspice.finish();
}

// ----------------------------------------------------------------------------
// Plans and tables
// ----------------------------------------------------------------------------

TEST(ConstraintPlans, LatchHasFiveTablesOfNinePointsOrSix)
{
    LatchContext latch_context;
    auto         plans = flowell::flow::constraint_plans(*latch_context.context);
    ASSERT_EQ(plans.size(), 5u);
    for (size_t k = 0; k < 4; ++k) {
        EXPECT_EQ(plans[k].points.size(), 9u);
        EXPECT_EQ(plans[k].related, (std::vector<double>{0.01, 0.5, 1.5}));
        EXPECT_EQ(plans[k].corners, std::vector<std::string>{corner});
    }
    EXPECT_EQ(plans[0].name, latch + "__constraint__setup_rise");
    EXPECT_EQ(plans[3].name, latch + "__constraint__hold_fall");
    EXPECT_EQ(plans[4].name, latch + "__constraint__width");
    EXPECT_EQ(plans[4].points.size(), 6u);
    EXPECT_EQ(plans[4].points[3].id, "i0_fall");
    EXPECT_EQ(plans[0].points[3].id, "i1j2");    // serpentine
    EXPECT_EQ(flowell::flow::constraint_plan_size(plans[0]), 9u * 10u + 3u);
    EXPECT_EQ(flowell::flow::constraint_plan_size(plans[2]), 9u * 10u);
}

TEST(ConstraintPlans, CombinationalCellHasNone)
{
    LatchContext buffer_context("sky130_fd_sc_hd__lpflow_clkbufkapwr_1");
    EXPECT_TRUE(flowell::flow::constraint_plans(*buffer_context.context).empty());
}

namespace {

// Outcomes of every table at one corner, value = base + 10 row + column, ps
std::vector<ConstraintOutcome> outcomes_of(const flowell::flow::CellContext& context, double width_rise,
                                           double width_fall)
{
    std::vector<ConstraintOutcome> outcomes;
    for (const auto& plan : flowell::flow::constraint_plans(context)) {
        ConstraintOutcome outcome;
        outcome.name        = plan.name;
        outcome.kind        = plan.kind;
        outcome.rising      = plan.rising;
        outcome.related     = plan.related;
        outcome.constrained = plan.constrained;
        flowell::flow::BlockOutcome block;
        double base = plan.kind == ConstraintKind::setup ? 100 : -100;
        base += plan.rising ? 0 : 1000;
        for (const auto& point : plan.points) {
            flowell::flow::PointOutcome done;
            done.point        = point;
            done.search.found = true;
            done.search.value = plan.kind == ConstraintKind::width ? (point.rising ? width_rise : width_fall) + point.row
                                                                   : base + 10.0 * point.row + point.column;
            done.search.held  = done.search.value;
            done.search.lost  = done.search.value - 0.7;
            block.points.push_back(done);
        }
        outcome.blocks[corner] = block;
        outcomes.push_back(outcome);
    }
    return outcomes;
}

}  // namespace

TEST(ConstraintTables, ValuesByRowAndColumnInNanoseconds)
{
    LatchContext latch_context;
    auto tables = flowell::flow::constraint_tables(*latch_context.context, latch_context.first(),
                                                   outcomes_of(*latch_context.context, 50, 40));
    ASSERT_EQ(tables.size(), 3u);
    EXPECT_EQ(tables[0].first, "D");
    EXPECT_EQ(tables[0].second.timing_type, "setup_falling");
    EXPECT_EQ(tables[0].second.related_pin, "SLEEP_B");
    EXPECT_NEAR(tables[0].second.rise(1, 2), 0.112, 1e-12);
    EXPECT_NEAR(tables[0].second.fall(2, 0), 1.120, 1e-12);
    EXPECT_EQ(tables[1].second.timing_type, "hold_falling");
    EXPECT_NEAR(tables[1].second.rise(0, 1), -0.099, 1e-12);
    EXPECT_EQ(tables[2].first, "SLEEP_B");
    EXPECT_EQ(tables[2].second.timing_type, "min_pulse_width");
    EXPECT_EQ(tables[2].second.rise.cols(), 1);
    EXPECT_EQ(tables[2].second.fall.size(), 0);
    EXPECT_TRUE(tables[2].second.constrained.empty());
}

TEST(ConstraintTables, WidthIsTheGreaterOfBothDataLevelsInBothOrders)
{
    LatchContext latch_context;
    auto high = flowell::flow::constraint_tables(*latch_context.context, latch_context.first(),
                                                 outcomes_of(*latch_context.context, 50, 40));
    auto low = flowell::flow::constraint_tables(*latch_context.context, latch_context.first(),
                                                outcomes_of(*latch_context.context, 40, 50));
    EXPECT_NEAR(high[2].second.rise(2, 0), 0.052, 1e-12);
    EXPECT_NEAR(low[2].second.rise(2, 0), 0.052, 1e-12);
}

TEST(ConstraintTables, FailedSearchNamesTableCornerPointAndBothEnds)
{
    LatchContext latch_context;
    auto outcomes = outcomes_of(*latch_context.context, 50, 40);
    auto& block   = outcomes[2].blocks.at(corner);    // hold rise
    block.failure = "point i1j1 (hold, related slew 0.5 ns, constrained slew 0.5 ns) at tt_027C_1v80: the search "
                    "needs more than 16 probes; held end 12 ps, lost end 3 ps";
    block.points.resize(4);
    std::string why = failure_of([&] {
        flowell::flow::constraint_tables(*latch_context.context, latch_context.first(), outcomes);
    });
    EXPECT_TRUE(contains(why, "pin D hold_falling rise_constraint")) << why;
    EXPECT_TRUE(contains(why, "point i1j1")) << why;
    EXPECT_TRUE(contains(why, "held end 12 ps, lost end 3 ps")) << why;
}

TEST(ConstraintTables, MissingPointFails)
{
    LatchContext latch_context;
    auto outcomes = outcomes_of(*latch_context.context, 50, 40);
    outcomes[0].blocks.at(corner).points.pop_back();
    EXPECT_THROW(flowell::flow::constraint_tables(*latch_context.context, latch_context.first(), outcomes),
                 flowell::Error);
}
