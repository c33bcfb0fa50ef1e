// ----------------------------------------------------------------------------
// test_records.cpp    Point records, session logs and block checks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/error.hpp"
#include "spice/records.hpp"

using flowell::Error;
using flowell::spice::BlockResult;
using flowell::spice::Log;
using flowell::spice::Record;
using flowell::spice::check_block;
using flowell::spice::parse_log;

namespace {

const std::vector<std::string> both_points = {"p0_rise", "p0_fall"};

std::string point_line(const std::string& block, const std::string& id, const std::string& tail = "t_mid=1.5e-10")
{
    return "flowell POINT block=" + block + " id=" + id + " status=ok " + tail + "\n";
}

// One block of two points, the second point's line given
BlockResult block_with_second(const std::string& second_line)
{
    Log log = parse_log(point_line("tt", "p0_rise") + second_line + "flowell DONE\n");
    return check_block("tt", both_points, log.records);
}

bool names(const BlockResult& result, const std::string& text)
{
    return result.failure.find(text) != std::string::npos;
}

}  // namespace

// ----------------------------------------------------------------------------
// Logs
// ----------------------------------------------------------------------------

TEST(Records, RecordLineIsRead)
{
    Log log = parse_log("Circuit: flowell\n"
                        "flowell POINT block=tt_027C_1v80 id=p3_fall status=ok window=2.1e-10 t_in=1.1E-11 t_mid=-4\n"
                        "flowell DONE\n");
    ASSERT_EQ(log.records.size(), 1u);
    const Record& record = log.records.front();
    EXPECT_EQ(record.block, "tt_027C_1v80");
    EXPECT_EQ(record.id, "p3_fall");
    EXPECT_EQ(record.status, "ok");
    EXPECT_EQ(record.garbled, "");
    EXPECT_EQ(record.line, 2);
    EXPECT_EQ(record.values.size(), 3u);
    EXPECT_DOUBLE_EQ(record.value("window"), 2.1e-10);
    EXPECT_DOUBLE_EQ(record.value("t_in"), 1.1e-11);
    EXPECT_DOUBLE_EQ(record.value("t_mid"), -4.0);
    EXPECT_TRUE(log.errors.empty());
    EXPECT_TRUE(log.finished);
}

TEST(Records, MissingValueFailsNamingThePoint)
{
    Log         log     = parse_log(point_line("tt", "p0_rise"));
    std::string message;
    try {
        log.records.front().value("t_high");
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("tt/p0_rise"), std::string::npos) << message;
    EXPECT_NE(message.find("t_high"), std::string::npos) << message;
}

TEST(Records, LogWithoutDoneLineIsNotFinished)
{
    Log log = parse_log(point_line("tt", "p0_rise") + point_line("tt", "p0_fall"));
    EXPECT_EQ(log.records.size(), 2u);
    EXPECT_FALSE(log.finished);
}

TEST(Records, EmptyLogIsNotFinished)
{
    Log log = parse_log("");
    EXPECT_TRUE(log.records.empty());
    EXPECT_FALSE(log.finished);
}

TEST(Records, DoneLineIsReadWithSurroundingSpaceAndCarriageReturn)
{
    EXPECT_TRUE(parse_log("  flowell DONE  \n").finished);
    EXPECT_TRUE(parse_log("flowell DONE\r\n").finished);
    EXPECT_TRUE(parse_log("flowell DONE").finished);
}

TEST(Records, DoneInsideAnotherLineIsNotFinished)
{
    EXPECT_FALSE(parse_log("echo flowell DONE\n").finished);
    EXPECT_FALSE(parse_log("flowell DONE later\n").finished);
    EXPECT_FALSE(parse_log("flowell done\n").finished);
}

TEST(Records, CarriageReturnIsNotPartOfTheLastValue)
{
    Log log = parse_log("flowell POINT block=tt id=p0 status=ok t_mid=2e-10\r\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_EQ(log.records.front().garbled, "");
    EXPECT_DOUBLE_EQ(log.records.front().value("t_mid"), 2e-10);
}

TEST(Records, ErrorLinesAreCollectedWithTheirLineNumbers)
{
    Log log = parse_log("Circuit: flowell\n"
                        "Error: measure  t_mid  when(WHEN) : out of interval\n"
                        "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-22: trouble with node \"y\"\n"
                        "run simulation(s) aborted\n"
                        "  fatal: cannot open file\n"
                        "ERROR on line 4\n"
                        "flowell DONE\n");
    ASSERT_EQ(log.errors.size(), 5u);
    EXPECT_EQ(log.errors[0], "line 2: Error: measure  t_mid  when(WHEN) : out of interval");
    EXPECT_EQ(log.errors[1].rfind("line 3: doAnalyses", 0), 0u) << log.errors[1];
    EXPECT_EQ(log.errors[2], "line 4: run simulation(s) aborted");
    EXPECT_EQ(log.errors[3], "line 5: fatal: cannot open file");
    EXPECT_EQ(log.errors[4], "line 6: ERROR on line 4");
    EXPECT_TRUE(log.finished);
}

TEST(Records, NonIncreasingPwlWarningIsAnError)
{
    // the line ngspice 45 prints for a current source whose PWL times go backwards
    Log log = parse_log("Circuit: flowell playback\n"
                        "Warning : current source iplay has non-increasing PWL time points.\n"
                        "flowell DONE\n");
    ASSERT_EQ(log.errors.size(), 1u);
    EXPECT_EQ(log.errors[0], "line 2: Warning : current source iplay has non-increasing PWL time points.");
}

TEST(Records, FailedPolynomialFitIsAnError)
{
    // the line ngspice 45 prints when deriv's fit at a sample fails, as it did
    // on a scale 0.1 s from zero; the slope there is then wrong
    Log log = parse_log("Circuit: flowell timing\n"
                        " Reference value :  1.00000e-01ft_polyfit @ 5 failed\n"
                        "ft_polyfit @ 14 failed\n"
                        "flowell DONE\n");
    ASSERT_EQ(log.errors.size(), 2u);
    EXPECT_EQ(log.errors[1], "line 3: ft_polyfit @ 14 failed");
}

TEST(Records, OtherWarningsAreNotErrors)
{
    Log log = parse_log("Warning: vpwr: no DC value, transient time 0 value used\nflowell DONE\n");
    EXPECT_TRUE(log.errors.empty());
}

TEST(Records, OrdinaryLinesAreNotErrors)
{
    Log log = parse_log("Note: No compatibility mode selected!\n"
                        "Using SPARSE 1.3 as Direct Linear Solver\n"
                        "No. of Data Rows : 614\n"
                        "t_mid               =  4.515282e-11\n"
                        "ngspice-45 done\n");
    EXPECT_TRUE(log.errors.empty());
    EXPECT_TRUE(log.records.empty());
}

TEST(Records, RecordLineIsNotAnErrorLine)
{
    Log log = parse_log("flowell POINT block=tt id=p0 status=error t_mid=1\n");
    EXPECT_TRUE(log.errors.empty());
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_EQ(log.records.front().status, "error");
}

TEST(Records, TextRoundTripsThroughParseLog)
{
    Record record;
    record.block  = "tt_125C_1v80_rbb0v60";
    record.id     = "p12_rise";
    record.status = "ok";
    record.values = {{"t_in", 1.10526e-11}, {"t_mid", -3.5e-12}, {"v_end", 0}, {"window", 2.012345678e-10}};

    Log log = parse_log(record.text() + "\n");
    ASSERT_EQ(log.records.size(), 1u);
    const Record& back = log.records.front();
    EXPECT_EQ(back.block, record.block);
    EXPECT_EQ(back.id, record.id);
    EXPECT_EQ(back.status, record.status);
    EXPECT_EQ(back.garbled, "");
    EXPECT_EQ(back.values, record.values);
    EXPECT_EQ(back.text(), record.text());
}

TEST(Records, TextRoundTripsAFailedStatus)
{
    Record record;
    record.block  = "tt";
    record.id     = "p0_fall";
    record.status = "window";
    record.values = {{"v_end", 1.2}};

    Log log = parse_log(record.text());
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_EQ(log.records.front().status, "window");
    EXPECT_EQ(log.records.front().text(), record.text());
}

// ----------------------------------------------------------------------------
// Blocks
// ----------------------------------------------------------------------------

TEST(Records, CompleteBlockGivesEveryPoint)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "t_mid=2.5e-10"));
    EXPECT_TRUE(result.ok()) << result.failure;
    EXPECT_EQ(result.block, "tt");
    ASSERT_EQ(result.points.size(), 2u);
    EXPECT_DOUBLE_EQ(result.points.at("p0_rise").value("t_mid"), 1.5e-10);
    EXPECT_DOUBLE_EQ(result.points.at("p0_fall").value("t_mid"), 2.5e-10);
}

TEST(Records, RecordsOfOtherBlocksAreLeftOut)
{
    Log log = parse_log(point_line("ff", "p0_rise", "t_mid=9") + point_line("tt", "p0_rise")
                        + point_line("tt", "p0_fall") + point_line("ff", "p0_fall", "t_mid=9"));
    BlockResult result = check_block("tt", both_points, log.records);
    EXPECT_TRUE(result.ok()) << result.failure;
    EXPECT_DOUBLE_EQ(result.points.at("p0_rise").value("t_mid"), 1.5e-10);
}

TEST(Records, MissingRecordFailsTheBlock)
{
    BlockResult result = block_with_second("");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "no record")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, RecordOfTheSameIdInAnotherBlockDoesNotCount)
{
    BlockResult result = block_with_second(point_line("ff", "p0_fall"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, EmptyBlockFailsNamingItsFirstPoint)
{
    BlockResult result = check_block("tt", both_points, {});
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_rise")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, DuplicatedRecordFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall") + point_line("tt", "p0_fall"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "twice")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, DuplicatedRecordWithEqualValuesStillFails)
{
    BlockResult result = block_with_second(point_line("tt", "p0_rise") + point_line("tt", "p0_fall"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_rise")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, RecordNobodyAskedForFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall") + point_line("tt", "p1_fall"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p1_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, FailedPointFailsTheBlock)
{
    BlockResult result = block_with_second("flowell POINT block=tt id=p0_fall status=window window=8e-10 v_end=0.9\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "window")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, StatusJustUnlikeOkFailsTheBlock)
{
    for (const char* status : {"OK", "ok.", "oks", "o"}) {
        BlockResult result = block_with_second(std::string("flowell POINT block=tt id=p0_fall status=") + status
                                               + " t_mid=1e-10\n");
        EXPECT_FALSE(result.ok()) << status;
        EXPECT_TRUE(names(result, "tt/p0_fall")) << status << ": " << result.failure;
        EXPECT_TRUE(result.points.empty()) << status;
    }
}

TEST(Records, ValueThatIsNotANumberFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "t_mid=abc"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "t_mid")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, ValueWithTrailingTextFailsTheBlock)
{
    for (const char* value : {"1.5e-10x", "1.5n", "1.5e-10,", "nan", "inf", "1e999"}) {
        BlockResult result = block_with_second(point_line("tt", "p0_fall", std::string("t_mid=") + value));
        EXPECT_FALSE(result.ok()) << value;
        EXPECT_TRUE(names(result, "tt/p0_fall")) << value << ": " << result.failure;
        EXPECT_TRUE(result.points.empty()) << value;
    }
}

TEST(Records, EmptyValueFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "window=2e-10 t_mid="));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "t_mid")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, TokenWithoutEqualsFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "t_mid=1e-10 junk"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(names(result, "junk")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, TokenWithoutKeyFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "=1e-10"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, ValueGivenTwiceFailsTheBlock)
{
    BlockResult result = block_with_second(point_line("tt", "p0_fall", "t_mid=1e-10 t_mid=1e-10"));
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, StatusGivenTwiceFailsTheBlockInEitherOrder)
{
    for (const char* statuses : {"status=window status=ok", "status=ok status=window"}) {
        BlockResult result = block_with_second(std::string("flowell POINT block=tt id=p0_fall ") + statuses
                                               + " t_mid=1e-10\n");
        EXPECT_FALSE(result.ok()) << statuses;
        EXPECT_TRUE(names(result, "tt/p0_fall")) << statuses << ": " << result.failure;
        EXPECT_TRUE(result.points.empty()) << statuses;
    }
}

TEST(Records, MissingStatusFailsTheBlock)
{
    BlockResult result = block_with_second("flowell POINT block=tt id=p0_fall t_mid=1e-10\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, EmptyStatusFailsTheBlock)
{
    BlockResult result = block_with_second("flowell POINT block=tt id=p0_fall status= t_mid=1e-10\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, MissingIdFailsTheBlock)
{
    Log log = parse_log("flowell POINT block=tt status=ok t_mid=1e-10\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_NE(log.records.front().garbled, "");

    BlockResult result = block_with_second("flowell POINT block=tt status=ok t_mid=1e-10\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "point tt/")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, MissingBlockFailsTheBlock)
{
    Log log = parse_log("flowell POINT id=p0_fall status=ok t_mid=1e-10\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_NE(log.records.front().garbled, "");

    BlockResult result = block_with_second("flowell POINT id=p0_fall status=ok t_mid=1e-10\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, RecordWithNoFieldsFailsTheBlock)
{
    Log log = parse_log("flowell POINT\n");
    ASSERT_EQ(log.records.size(), 1u);
    EXPECT_NE(log.records.front().garbled, "");

    BlockResult result = block_with_second("flowell POINT\n");
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_fall")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, GarbledFirstPointFailsTheBlock)
{
    Log log = parse_log(point_line("tt", "p0_rise", "t_mid=") + point_line("tt", "p0_fall"));
    BlockResult result = check_block("tt", both_points, log.records);
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p0_rise")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

TEST(Records, FailureNamesTheFirstBadPointInEitherOrder)
{
    std::string rise = "flowell POINT block=tt id=p0_rise status=window v_end=0.1\n";
    std::string fall = "flowell POINT block=tt id=p0_fall status=window v_end=1.7\n";

    BlockResult rise_first = check_block("tt", both_points, parse_log(rise + fall).records);
    EXPECT_TRUE(names(rise_first, "tt/p0_rise")) << rise_first.failure;
    EXPECT_FALSE(names(rise_first, "tt/p0_fall")) << rise_first.failure;

    BlockResult fall_first = check_block("tt", both_points, parse_log(fall + rise).records);
    EXPECT_TRUE(names(fall_first, "tt/p0_fall")) << fall_first.failure;
    EXPECT_FALSE(names(fall_first, "tt/p0_rise")) << fall_first.failure;
}

TEST(Records, GoodPointsAreDroppedWhenAnotherFails)
{
    std::vector<std::string> three = {"p0_rise", "p0_fall", "p1_rise"};
    Log log = parse_log(point_line("tt", "p0_rise") + point_line("tt", "p0_fall") + point_line("tt", "p1_rise", "t_mid=x"));
    BlockResult result = check_block("tt", three, log.records);
    EXPECT_FALSE(result.ok());
    EXPECT_TRUE(names(result, "tt/p1_rise")) << result.failure;
    EXPECT_TRUE(result.points.empty());
}

// ----------------------------------------------------------------------------
// Model loading time
// ----------------------------------------------------------------------------

TEST(Records, ModelLoadingTimeIsRead)
{
    Log log = parse_log("Netlist loading time= 8.36605\nflowell DONE\n");
    EXPECT_DOUBLE_EQ(log.load_seconds, 8.36605);
    EXPECT_TRUE(log.errors.empty());
}

TEST(Records, LogWithoutModelLoadingTimeSaysSo)
{
    Log log = parse_log("Netlist parsing time= 0.0124\nflowell DONE\n");
    EXPECT_LT(log.load_seconds, 0);
    EXPECT_TRUE(log.errors.empty());
}

TEST(Records, GarbledModelLoadingTimeIsAnError)
{
    Log log = parse_log("Netlist loading time= 8.3s\nflowell DONE\n");
    ASSERT_EQ(log.errors.size(), 1u);
    EXPECT_NE(log.errors.front().find("line 1"), std::string::npos) << log.errors.front();
}

TEST(Records, ErrorAfterAProgressLineIsFound)
{
    Log log = parse_log(" Reference value :  0.00000e+00\rError: &v_int: no such variable.\nflowell DONE\n");
    ASSERT_EQ(log.errors.size(), 1u);
    EXPECT_NE(log.errors.front().find("no such variable"), std::string::npos) << log.errors.front();
}

TEST(Records, WindowsLineEndsKeepTheLineNumbers)
{
    Log log = parse_log("title\r\nError: no such vector\r\nflowell DONE\r\n");
    ASSERT_EQ(log.errors.size(), 1u);
    EXPECT_EQ(log.errors.front().find("line 2:"), 0u) << log.errors.front();
    EXPECT_TRUE(log.finished);
}

// ----------------------------------------------------------------------------
// Series
// ----------------------------------------------------------------------------

TEST(RecordSeries, SeriesJoinsItsPoint)
{
    Log log = parse_log(point_line("tt", "p0_rise") + point_line("tt", "p0_fall")
                        + "flowell SERIES block=tt id=p0_fall name=ct 1.5E-11 2.5e-11 4e-11\n"
                        + "flowell SERIES block=tt id=p0_rise name=ct 3e-11\n"
                        + "flowell DONE\n");
    ASSERT_TRUE(log.errors.empty());
    ASSERT_EQ(log.records.size(), 2u);
    EXPECT_EQ(log.records[0].values_of("ct"), std::vector<double>({3e-11}));
    EXPECT_EQ(log.records[1].values_of("ct"), std::vector<double>({1.5e-11, 2.5e-11, 4e-11}));
    EXPECT_EQ(log.records[1].garbled, "");
}

TEST(RecordSeries, AbsentSeriesNamesThePoint)
{
    Log log = parse_log(point_line("tt", "p0_rise") + "flowell DONE\n");
    try {
        log.records.front().values_of("ci");
        FAIL() << "an absent series was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("tt/p0_rise has no series ci"), std::string::npos);
    }
}

TEST(RecordSeries, SeriesWithoutItsPointIsALogError)
{
    Log log = parse_log(point_line("tt", "p0_rise") + "flowell SERIES block=tt id=p9_rise name=ct 1e-11\n"
                        + "flowell DONE\n");
    ASSERT_EQ(log.errors.size(), 1u);
    EXPECT_NE(log.errors.front().find("line 2"), std::string::npos);
    EXPECT_NE(log.errors.front().find("tt/p9_rise"), std::string::npos);
}

TEST(RecordSeries, GarbledSeriesFailsItsBlock)
{
    for (const char* series : {"flowell SERIES block=tt id=p0_fall name=ct 1e-11 x2\n",
                               "flowell SERIES block=tt id=p0_fall name=ct\n",
                               "flowell SERIES block=tt id=p0_fall 1e-11 2e-11\n",
                               "flowell SERIES block=tt name=ct id=p0_fall name=ct 1e-11\n",
                               "flowell SERIES block=tt id=p0_fall name=ct 1e-11\n"
                               "flowell SERIES block=tt id=p0_fall name=ct 2e-11\n"}) {
        Log log = parse_log(point_line("tt", "p0_rise") + point_line("tt", "p0_fall") + series + "flowell DONE\n");
        BlockResult result = check_block("tt", both_points, log.records);
        EXPECT_FALSE(result.ok()) << series;
        EXPECT_TRUE(names(result, "p0_fall: garbled record")) << result.failure;
    }
}

TEST(RecordSeries, TextRoundTripsWithSeries)
{
    Log log = parse_log(point_line("tt", "p0_fall") + "flowell SERIES block=tt id=p0_fall name=ut 1.25e-11 2e-11\n"
                        + "flowell SERIES block=tt id=p0_fall name=ci -3.5e+11 -1e+10\n" + "flowell DONE\n");
    ASSERT_EQ(log.records.size(), 1u);
    std::string text = log.records.front().text();
    EXPECT_EQ(text, "flowell POINT block=tt id=p0_fall status=ok t_mid=1.5e-10\n"
                    "flowell SERIES block=tt id=p0_fall name=ci -3.5e+11 -1e+10\n"
                    "flowell SERIES block=tt id=p0_fall name=ut 1.25e-11 2e-11");
    Log again = parse_log(text + "\nflowell DONE\n");
    ASSERT_EQ(again.records.size(), 1u);
    EXPECT_EQ(again.records.front().text(), text);
}
