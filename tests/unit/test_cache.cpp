// ----------------------------------------------------------------------------
// test_cache.cpp    Block cache entries and their rejection
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/sha256.hpp"
#include "spice/cache.hpp"
#include "spice/records.hpp"
#include "spice/session.hpp"
#include "scratch.hpp"

namespace fs = std::filesystem;

using flowell::Error;
using flowell::read_file;
using flowell::sha256_hex;
using flowell::write_file_atomic;
using flowell::spice::BlockPlan;
using flowell::spice::BlockResult;
using flowell::spice::Cache;
using flowell::spice::IncludeDigest;
using flowell::spice::PointPlan;
using flowell::spice::Record;
using flowell::spice::SessionPlan;
using flowell::spice::SessionStats;
using flowell::spice::included_files;
using flowell::spice::run_session;

namespace {

// ----------------------------------------------------------------------------
// Entry text
// ----------------------------------------------------------------------------

std::string entry_text(const std::string& body)
{
    return "flowell cache entry\ndigest " + sha256_hex(body) + "\n" + body;
}

Record point(const std::string& id, double t_mid)
{
    Record record;
    record.block  = "tt";
    record.id     = id;
    record.status = "ok";
    record.values = {{"t_mid", t_mid}, {"window", 4e-10}};
    return record;
}

std::string records_text(const std::vector<Record>& records)
{
    std::string text;
    for (const auto& record : records)
        text += record.text() + "\n";
    return text;
}

// Turns one digit after "t_mid=" into the next digit
std::string with_digit_flipped(std::string text)
{
    size_t at = text.find("t_mid=");
    if (at == std::string::npos)
        return text;
    at = text.find_first_of("0123456789", at + 6);
    text[at] = static_cast<char>('0' + (text[at] - '0' + 1) % 10);
    return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// Included files
// ----------------------------------------------------------------------------

TEST(CacheIncludes, LibraryWithSectionNamesItsFile)
{
    EXPECT_EQ(included_files(".lib \"/pdk/models.lib.spice\" tt\n"),
              std::vector<std::string>{"/pdk/models.lib.spice"});
    EXPECT_EQ(included_files(".lib models.lib ff\n"), std::vector<std::string>{"models.lib"});
    EXPECT_EQ(included_files(".LIB 'corners.lib' ss\n"), std::vector<std::string>{"corners.lib"});
}

TEST(CacheIncludes, SectionOpenerIsNotAFile)
{
    EXPECT_TRUE(included_files(".lib tt\n.param x=1\n.endl tt\n").empty());
    EXPECT_TRUE(included_files(".lib \"tt\"\n").empty());
}

TEST(CacheIncludes, IncludeAndIncNameTheirFiles)
{
    std::string text = ".include cells.spice\n"
                       ".inc 'values.inc'\n"
                       ".INCLUDE \"Upper.inc\"\n"
                       "   .Inc indented.inc\n"
                       ".include \"/abs/path/top.inc\"\n";
    EXPECT_EQ(included_files(text),
              (std::vector<std::string>{"cells.spice", "values.inc", "Upper.inc", "indented.inc", "/abs/path/top.inc"}));
}

TEST(CacheIncludes, SingleCharacterQuotedName)
{
    EXPECT_EQ(included_files(".include \"a\"\n"), std::vector<std::string>{"a"});
}

TEST(CacheIncludes, OtherLinesNameNoFile)
{
    std::string text = "* .include commented.inc\n"
                       "xdut a y vgnd vpwr inv\n"
                       ".include\n"
                       ".includes other.inc\n"
                       ".incl other.inc\n"
                       ".library other.lib tt\n"
                       ".param include=1\n"
                       "\n"
                       "  \n";
    EXPECT_TRUE(included_files(text).empty());
}

TEST(CacheIncludes, FilesKeepTheirOrder)
{
    EXPECT_EQ(included_files(".inc b\n.lib a tt\n.include c\n"), (std::vector<std::string>{"b", "a", "c"}));
}

// ----------------------------------------------------------------------------
// Include digest
// ----------------------------------------------------------------------------

class CacheDigest : public ::testing::Test {
protected:
    void SetUp() override
    {
        work = scratch.path();
        write_file_atomic(work / "models" / "models.lib", "* library\n.lib tt\n.include \"values.inc\"\n.endl tt\n");
        write_file_atomic(work / "models" / "values.inc", ".param rvalue=100\n");
        write_file_atomic(work / "models" / "unused.inc", ".param unused=1\n");
    }

    std::string deck() const { return "title\n.lib \"" + (work / "models" / "models.lib").string() + "\" tt\n"; }

    std::string fresh_digest() const
    {
        IncludeDigest digest;
        return digest.of_deck(deck(), work);
    }

    flowell::test::ScratchFolder scratch;
    fs::path work;
};

TEST_F(CacheDigest, SameFilesGiveTheSameDigest)
{
    std::string first = fresh_digest();
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(fresh_digest(), first);
}

TEST_F(CacheDigest, NestedIncludeChangesTheDigest)
{
    std::string before = fresh_digest();
    write_file_atomic(work / "models" / "values.inc", ".param rvalue=101\n");
    EXPECT_NE(fresh_digest(), before);
}

TEST_F(CacheDigest, DirectIncludeChangesTheDigest)
{
    std::string before = fresh_digest();
    write_file_atomic(work / "models" / "models.lib", "* library, edited\n.lib tt\n.include \"values.inc\"\n.endl tt\n");
    EXPECT_NE(fresh_digest(), before);
}

TEST_F(CacheDigest, FileNotReachedLeavesTheDigest)
{
    std::string before = fresh_digest();
    write_file_atomic(work / "models" / "unused.inc", ".param unused=2\n");
    EXPECT_EQ(fresh_digest(), before);
}

TEST_F(CacheDigest, ContentsAreHashedOnceARun)
{
    IncludeDigest digest;
    std::string   before = digest.of_deck(deck(), work);
    write_file_atomic(work / "models" / "values.inc", ".param rvalue=101\n");
    EXPECT_EQ(digest.of_deck(deck(), work), before);
    EXPECT_NE(fresh_digest(), before);
}

TEST_F(CacheDigest, RelativeNamesFollowTheFolderOfTheirFile)
{
    std::string relative = "title\n.include \"models/top.inc\"\n";
    write_file_atomic(work / "models" / "top.inc", ".include \"values.inc\"\n");

    IncludeDigest first;
    std::string   before = first.of_deck(relative, work);
    write_file_atomic(work / "models" / "values.inc", ".param rvalue=102\n");
    IncludeDigest second;
    EXPECT_NE(second.of_deck(relative, work), before);
}

TEST_F(CacheDigest, MissingNestedFileFailsNamingIt)
{
    write_file_atomic(work / "models" / "values.inc", ".include \"absent.inc\"\n");
    IncludeDigest digest;
    std::string   message;
    try {
        digest.of_deck(deck(), work);
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("absent.inc"), std::string::npos) << message;
}

TEST_F(CacheDigest, IncludeCycleEnds)
{
    write_file_atomic(work / "models" / "values.inc", ".include \"models.lib\"\n");
    std::string first = fresh_digest();
    EXPECT_EQ(first.size(), 64u);
    EXPECT_EQ(fresh_digest(), first);
}

TEST_F(CacheDigest, DeckWithoutIncludesHasAFixedDigest)
{
    IncludeDigest digest;
    EXPECT_EQ(digest.of_deck("title\nr1 a 0 1k\n", work), digest.of_deck("other title\n", work));
}

// ----------------------------------------------------------------------------
// Keys
// ----------------------------------------------------------------------------

TEST(CacheKey, SameInputsGiveTheSameKey)
{
    std::string key = Cache::key("block", "preamble", "ngspice-45", "files");
    EXPECT_EQ(key.size(), 64u);
    EXPECT_EQ(key.find_first_not_of("0123456789abcdef"), std::string::npos) << key;
    EXPECT_EQ(Cache::key("block", "preamble", "ngspice-45", "files"), key);
}

TEST(CacheKey, EachPartChangesTheKey)
{
    std::string key = Cache::key("block", "preamble", "ngspice-45", "files");
    EXPECT_NE(Cache::key("block ", "preamble", "ngspice-45", "files"), key);
    EXPECT_NE(Cache::key("block", "preamble\n", "ngspice-45", "files"), key);
    EXPECT_NE(Cache::key("block", "preamble", "ngspice-44", "files"), key);
    EXPECT_NE(Cache::key("block", "preamble", "ngspice-45", "filez"), key);
}

TEST(CacheKey, PartsDoNotRunTogether)
{
    EXPECT_NE(Cache::key("ab", "c", "v", "d"), Cache::key("a", "bc", "v", "d"));
    EXPECT_NE(Cache::key("a", "b", "", "d"), Cache::key("a", "", "b", "d"));
}

// ----------------------------------------------------------------------------
// Entries
// ----------------------------------------------------------------------------

class CacheEntry : public ::testing::Test {
protected:
    void SetUp() override
    {
        work = scratch.path();
        cache.emplace(work / "cache", [this](const std::string& message) { messages.push_back(message); });
        key = Cache::key("block", "preamble", "ngspice-45", "files");
    }

    // Writes the entry text, loads it and expects it rejected, deleted and logged once
    void expect_rejected(const std::string& text)
    {
        fs::path path = cache->entry_path(key);
        write_file_atomic(path, text);
        messages.clear();
        std::optional<std::vector<Record>> loaded;
        ASSERT_NO_THROW(loaded = cache->load(key)) << text;
        EXPECT_FALSE(loaded.has_value()) << text;
        EXPECT_FALSE(fs::exists(path)) << text;
        ASSERT_EQ(messages.size(), 1u) << text;
        EXPECT_NE(messages.front().find(path.string()), std::string::npos) << messages.front();
        EXPECT_NE(messages.front().find("deleted"), std::string::npos) << messages.front();
    }

    flowell::test::ScratchFolder scratch;
    fs::path                 work;
    std::vector<std::string> messages;
    std::optional<Cache>     cache;
    std::string              key;
};

TEST_F(CacheEntry, EntryPathIsSpreadByTheKeyPrefix)
{
    EXPECT_EQ(cache->entry_path(key), work / "cache" / key.substr(0, 2) / (key + ".rec"));
}

TEST_F(CacheEntry, StoredRecordsLoadBack)
{
    std::vector<Record> records = {point("p0_rise", 4.51528e-11), point("p0_fall", 1.49125e-10)};
    cache->store(key, records);
    EXPECT_TRUE(fs::exists(cache->entry_path(key)));
    EXPECT_EQ(read_file(cache->entry_path(key)), entry_text(records_text(records)));

    auto loaded = cache->load(key);
    ASSERT_TRUE(loaded.has_value());
    ASSERT_EQ(loaded->size(), 2u);
    EXPECT_EQ((*loaded)[0].id, "p0_rise");
    EXPECT_EQ((*loaded)[1].id, "p0_fall");
    EXPECT_EQ((*loaded)[0].values, records[0].values);
    EXPECT_EQ((*loaded)[1].values, records[1].values);
    EXPECT_TRUE(messages.empty());
    EXPECT_TRUE(fs::exists(cache->entry_path(key)));
}

TEST_F(CacheEntry, MissingEntryGivesNothingAndLogsNothing)
{
    EXPECT_FALSE(cache->load(key).has_value());
    EXPECT_TRUE(messages.empty());
}

TEST_F(CacheEntry, EntryOfAnotherKeyIsNotRead)
{
    cache->store(Cache::key("other", "preamble", "ngspice-45", "files"), {point("p0_rise", 1e-10)});
    EXPECT_FALSE(cache->load(key).has_value());
    EXPECT_TRUE(messages.empty());
}

TEST_F(CacheEntry, EntryTruncatedAtEveryLengthIsDeleted)
{
    std::string whole = entry_text(records_text({point("p0_rise", 4.51528e-11), point("p0_fall", 1.49125e-10)}));
    std::vector<size_t> thrown;
    std::vector<size_t> kept;
    for (size_t length = 0; length < whole.size(); ++length) {
        fs::path path = cache->entry_path(key);
        write_file_atomic(path, whole.substr(0, length));
        messages.clear();
        try {
            if (cache->load(key).has_value() || fs::exists(path) || messages.size() != 1)
                kept.push_back(length);
        } catch (const std::exception&) {
            thrown.push_back(length);
        }
    }
    auto list = [](const std::vector<size_t>& lengths) {
        std::string text;
        for (size_t length : lengths)
            text += " " + std::to_string(length);
        return text;
    };
    EXPECT_TRUE(thrown.empty()) << "of " << whole.size() << " bytes, load threw when cut to" << list(thrown);
    EXPECT_TRUE(kept.empty()) << "of " << whole.size() << " bytes, not rejected when cut to" << list(kept);
}

TEST_F(CacheEntry, EntryCutInItsDigestLineIsDeleted)
{
    std::string whole = entry_text(records_text({point("p0_rise", 4.51528e-11)}));
    expect_rejected(whole.substr(0, whole.find('\n') + 1 + 30));
}

TEST_F(CacheEntry, EntryCutInItsRecordsIsDeleted)
{
    std::string whole = entry_text(records_text({point("p0_rise", 4.51528e-11), point("p0_fall", 1.49125e-10)}));
    expect_rejected(whole.substr(0, whole.size() / 2 + 40));
}

TEST_F(CacheEntry, EntryWithAFlippedDigitIsDeleted)
{
    expect_rejected(with_digit_flipped(entry_text(records_text({point("p0_rise", 4.51528e-11)}))));
}

TEST_F(CacheEntry, EntryWithAnExtraLineIsDeleted)
{
    expect_rejected(entry_text(records_text({point("p0_rise", 4.51528e-11)})) + point("p0_fall", 1e-10).text() + "\n");
}

TEST_F(CacheEntry, EntryWithoutTitleIsDeleted)
{
    std::string body = records_text({point("p0_rise", 4.51528e-11)});
    expect_rejected("digest " + sha256_hex(body) + "\n" + body);
}

TEST_F(CacheEntry, EntryWithAnotherTitleIsDeleted)
{
    std::string body = records_text({point("p0_rise", 4.51528e-11)});
    expect_rejected("flowell cache entries\ndigest " + sha256_hex(body) + "\n" + body);
}

TEST_F(CacheEntry, EntryWithoutDigestLineIsDeleted)
{
    expect_rejected("flowell cache entry\n" + records_text({point("p0_rise", 4.51528e-11)}));
}

TEST_F(CacheEntry, EmptyEntryIsDeleted)
{
    expect_rejected("");
}

TEST_F(CacheEntry, EntryWithoutRecordsIsDeleted)
{
    expect_rejected(entry_text(""));
}

TEST_F(CacheEntry, EntryWithAFailedRecordIsDeleted)
{
    Record failed = point("p0_fall", 1e-10);
    failed.status = "window";
    cache->store(key, {point("p0_rise", 4.51528e-11), failed});
    expect_rejected(read_file(cache->entry_path(key)));
}

TEST_F(CacheEntry, EntryWithAGarbledRecordIsDeleted)
{
    expect_rejected(entry_text("flowell POINT block=tt id=p0_rise status=ok t_mid=\n"));
}

TEST_F(CacheEntry, EntryWithAnErrorLineIsDeleted)
{
    expect_rejected(entry_text(records_text({point("p0_rise", 4.51528e-11)}) + "Error: measure t_mid failed\n"));
}

TEST_F(CacheEntry, EntryThatDoesNotReadBackAsWrittenIsDeleted)
{
    expect_rejected(entry_text("flowell POINT block=tt id=p0_rise status=ok  t_mid=4.51528e-11\n"));
}

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

class CacheSession : public ::testing::Test {
protected:
    struct Outcome {
        std::map<std::string, BlockResult> blocks;
        SessionStats                       stats;
    };

    void SetUp() override
    {
        work = scratch.path();
        write_file_atomic(work / "models" / "models.lib", "* rc models\n.lib tt\n.include \"values.inc\"\n.endl tt\n");
        write_file_atomic(work / "models" / "values.inc", ".param rvalue=100\n");
        cache.emplace(work / "cache", [this](const std::string& message) { messages.push_back(message); });
    }


    SessionPlan plan() const
    {
        SessionPlan session;
        session.name          = "rc";
        session.template_path = "tests/cases/decks/rc.sp";
        session.fields        = {{"name", "rc"}, {"library", (work / "models" / "models.lib").string()}};
        for (const auto& [name, temp] : std::vector<std::pair<std::string, std::string>>{{"cold", "27"}, {"hot", "100"}}) {
            BlockPlan block;
            block.name   = name;
            block.fields = {{"block", name}, {"temp", temp}};
            block.points = {PointPlan{"p0", {{"id", "p0"}, {"load", "0.5p"}}},
                            PointPlan{"p1", {{"id", "p1"}, {"load", "2p"}}}};
            session.blocks.push_back(block);
        }
        return session;
    }

    // A new run: include contents are hashed afresh
    Outcome run()
    {
        IncludeDigest digest;
        Outcome       outcome;
        messages.clear();
        outcome.blocks = run_session(plan(), *cache, digest, work / "run", outcome.stats);
        return outcome;
    }

    // The cache entry holding a block's records
    fs::path entry_of(const std::string& block) const
    {
        std::vector<fs::path> found;
        for (const auto& item : fs::recursive_directory_iterator(work / "cache"))
            if (item.is_regular_file() && item.path().extension() == ".rec"
                && read_file(item.path()).find(" block=" + block + " ") != std::string::npos)
                found.push_back(item.path());
        EXPECT_EQ(found.size(), 1u) << block;
        return found.empty() ? fs::path() : found.front();
    }

    std::string last_deck() const { return read_file(work / "run" / "rc.sp"); }

    static double t_mid(const Outcome& outcome, const std::string& block, const std::string& id)
    {
        return outcome.blocks.at(block).points.at(id).value("t_mid");
    }

    void expect_same_values(const Outcome& first, const Outcome& second) const
    {
        for (const char* block : {"cold", "hot"})
            for (const char* id : {"p0", "p1"})
                EXPECT_EQ(t_mid(second, block, id), t_mid(first, block, id)) << block << "/" << id;
    }

    // Damaged block deleted, logged and simulated again, the other cached
    void expect_simulated_again(const Outcome& first, const std::string& damaged, const std::string& kept,
                                const fs::path& entry)
    {
        Outcome second = run();
        EXPECT_EQ(second.stats.blocks_simulated, 1);
        EXPECT_EQ(second.stats.blocks_cached, 1);
        EXPECT_EQ(second.stats.points_simulated, 2);
        ASSERT_EQ(messages.size(), 1u);
        EXPECT_NE(messages.front().find(entry.string()), std::string::npos) << messages.front();
        EXPECT_NE(messages.front().find("deleted"), std::string::npos) << messages.front();
        EXPECT_NE(last_deck().find("* corner " + damaged), std::string::npos);
        EXPECT_EQ(last_deck().find("* corner " + kept), std::string::npos);
        for (const auto& [name, block] : second.blocks)
            EXPECT_TRUE(block.ok()) << name << ": " << block.failure;
        expect_same_values(first, second);

        EXPECT_TRUE(fs::exists(entry));
        Outcome third = run();
        EXPECT_EQ(third.stats.blocks_simulated, 0);
        EXPECT_EQ(third.stats.blocks_cached, 2);
        EXPECT_TRUE(messages.empty());
    }

    flowell::test::ScratchFolder scratch;
    fs::path                 work;
    std::vector<std::string> messages;
    std::optional<Cache>     cache;
};

TEST_F(CacheSession, FirstRunSimulatesEveryBlock)
{
    Outcome first = run();
    EXPECT_EQ(first.stats.blocks_simulated, 2);
    EXPECT_EQ(first.stats.blocks_cached, 0);
    EXPECT_EQ(first.stats.points_simulated, 4);
    EXPECT_TRUE(messages.empty());
    ASSERT_EQ(first.blocks.size(), 2u);
    for (const auto& [name, block] : first.blocks)
        EXPECT_TRUE(block.ok()) << name << ": " << block.failure;

    // tc1 raises the hot resistance, and the larger load is slower
    EXPECT_GT(t_mid(first, "hot", "p0"), t_mid(first, "cold", "p0"));
    EXPECT_GT(t_mid(first, "cold", "p1"), t_mid(first, "cold", "p0"));
    EXPECT_GT(t_mid(first, "hot", "p1"), t_mid(first, "hot", "p0"));
    EXPECT_TRUE(fs::exists(entry_of("cold")));
    EXPECT_TRUE(fs::exists(entry_of("hot")));
}

TEST_F(CacheSession, SecondRunTakesEveryBlockFromTheCache)
{
    Outcome first = run();
    fs::remove(work / "run" / "rc.log");

    Outcome second = run();
    EXPECT_EQ(second.stats.blocks_simulated, 0);
    EXPECT_EQ(second.stats.blocks_cached, 2);
    EXPECT_EQ(second.stats.points_simulated, 0);
    EXPECT_TRUE(messages.empty());
    EXPECT_FALSE(fs::exists(work / "run" / "rc.log"));
    expect_same_values(first, second);
}

TEST_F(CacheSession, TruncatedEntryIsSimulatedAgain)
{
    Outcome     first = run();
    fs::path    entry = entry_of("hot");
    std::string text  = read_file(entry);
    write_file_atomic(entry, text.substr(0, text.size() / 2));
    expect_simulated_again(first, "hot", "cold", entry);
}

TEST_F(CacheSession, EntryCutInItsDigestLineIsSimulatedAgain)
{
    Outcome     first = run();
    fs::path    entry = entry_of("cold");
    std::string text  = read_file(entry);
    write_file_atomic(entry, text.substr(0, text.find('\n') + 1 + 30));
    expect_simulated_again(first, "cold", "hot", entry);
}

TEST_F(CacheSession, EntryWithAFlippedDigitIsSimulatedAgain)
{
    Outcome  first = run();
    fs::path entry = entry_of("cold");
    write_file_atomic(entry, with_digit_flipped(read_file(entry)));
    expect_simulated_again(first, "cold", "hot", entry);
}

TEST_F(CacheSession, ChangedNestedIncludeSimulatesEveryBlockAgain)
{
    Outcome first = run();
    write_file_atomic(work / "models" / "values.inc", ".param rvalue=200\n");

    Outcome second = run();
    EXPECT_EQ(second.stats.blocks_simulated, 2);
    EXPECT_EQ(second.stats.blocks_cached, 0);
    EXPECT_EQ(second.stats.points_simulated, 4);
    EXPECT_TRUE(messages.empty());
    for (const char* block : {"cold", "hot"})
        for (const char* id : {"p0", "p1"})
            EXPECT_GT(t_mid(second, block, id), t_mid(first, block, id)) << block << "/" << id;

    write_file_atomic(work / "models" / "values.inc", ".param rvalue=100\n");
    Outcome third = run();
    EXPECT_EQ(third.stats.blocks_simulated, 0);
    EXPECT_EQ(third.stats.blocks_cached, 2);
    expect_same_values(first, third);
}

TEST_F(CacheSession, FileBesideTheIncludesLeavesTheCache)
{
    run();
    write_file_atomic(work / "models" / "unused.inc", ".param rvalue=300\n");

    Outcome second = run();
    EXPECT_EQ(second.stats.blocks_simulated, 0);
    EXPECT_EQ(second.stats.blocks_cached, 2);
}
