// ----------------------------------------------------------------------------
// test_template.cpp    Deck template parts and field rendering
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>
#include <string>

#include "common/error.hpp"
#include "common/files.hpp"
#include "scratch.hpp"
#include "spice/template.hpp"

using flowell::Error;
using flowell::spice::Fields;
using flowell::spice::Template;

namespace {

// The message of the error thrown by the call, or empty
std::string error_of(const std::function<void()>& call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

const char* const two_parts =
    "flowell test {{cell}}\n"
    "* title comment\n"
    "*@ part block\n"
    "* corner {{block}}\n"
    "option temp={{temp}}\n"
    "*@ part end\n"
    ".end\n";

}  // namespace

// ----------------------------------------------------------------------------
// Parts
// ----------------------------------------------------------------------------

TEST(Template, LinesBeforeTheFirstMarkerFormTheTitle)
{
    Template deck = Template::from_text(two_parts, "two.sp");
    EXPECT_TRUE(deck.has_part("title"));
    EXPECT_TRUE(deck.has_part("block"));
    EXPECT_TRUE(deck.has_part("end"));
    EXPECT_FALSE(deck.has_part("point"));
    EXPECT_EQ(deck.name(), "two.sp");
    EXPECT_EQ(deck.render("title", {{"cell", "inv"}}), "flowell test inv\n* title comment\n");
    EXPECT_EQ(deck.render("end", {}), ".end\n");
}

TEST(Template, MarkerLinesAreNotRendered)
{
    Template deck = Template::from_text(two_parts, "two.sp");
    std::string block = deck.render("block", {{"block", "tt"}, {"temp", "27"}});
    EXPECT_EQ(block, "* corner tt\noption temp=27\n");
    EXPECT_EQ(block.find("*@"), std::string::npos);
}

TEST(Template, TitleIsEmptyWhenTheFirstLineIsAMarker)
{
    Template deck = Template::from_text("*@ part only\nline\n", "only.sp");
    EXPECT_TRUE(deck.has_part("title"));
    EXPECT_EQ(deck.render("title", {}), "");
    EXPECT_EQ(deck.render("only", {}), "line\n");
}

TEST(Template, EmptyPartRendersNothing)
{
    Template deck = Template::from_text("title\n*@ part empty\n*@ part next\nx\n", "empty.sp");
    EXPECT_EQ(deck.render("empty", {}), "");
    EXPECT_EQ(deck.render("next", {}), "x\n");
}

TEST(Template, MissingPartFailsNamingTheTemplate)
{
    Template    deck    = Template::from_text(two_parts, "two.sp");
    std::string message = error_of([&] { deck.render("point", {}); });
    EXPECT_NE(message.find("two.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("point"), std::string::npos) << message;
}

TEST(Template, PartDefinedTwiceFailsAtItsSecondMarker)
{
    std::string message = error_of([] { Template::from_text("t\n*@ part a\nx\n*@ part a\n", "twice.sp"); });
    EXPECT_NE(message.find("twice.sp:4:"), std::string::npos) << message;
}

TEST(Template, TitleMarkerRepeatsTheTitlePart)
{
    std::string message = error_of([] { Template::from_text("t\n*@ part title\n", "title.sp"); });
    EXPECT_NE(message.find("title.sp:2:"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Marker lines
// ----------------------------------------------------------------------------

TEST(Template, MarkerWithoutPartNameFails)
{
    std::string message = error_of([] { Template::from_text("t\nx\n*@ part\n", "bare.sp"); });
    EXPECT_NE(message.find("bare.sp:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("*@ part NAME"), std::string::npos) << message;
}

TEST(Template, MarkerWithTwoNamesFails)
{
    std::string message = error_of([] { Template::from_text("t\n*@ part a b\n", "extra.sp"); });
    EXPECT_NE(message.find("extra.sp:2:"), std::string::npos) << message;
}

TEST(Template, MarkerWithAnotherKeywordFails)
{
    std::string message = error_of([] { Template::from_text("*@ section a\n", "word.sp"); });
    EXPECT_NE(message.find("word.sp:1:"), std::string::npos) << message;
}

TEST(Template, EmptyMarkerFails)
{
    std::string message = error_of([] { Template::from_text("t\n\n\n*@\n", "empty_marker.sp"); });
    EXPECT_NE(message.find("empty_marker.sp:4:"), std::string::npos) << message;
}

TEST(Template, SpacedStarIsAComment)
{
    Template deck = Template::from_text("t\n* @ part a\n", "comment.sp");
    EXPECT_FALSE(deck.has_part("a"));
    EXPECT_EQ(deck.render("title", {}), "t\n* @ part a\n");
}

// ----------------------------------------------------------------------------
// Fields
// ----------------------------------------------------------------------------

TEST(Template, FieldsAreReplacedWherePlaced)
{
    Template deck = Template::from_text("{{a}} x{{b}}y {{a}}{{c}}\n", "fields.sp");
    Fields   fields{{"a", "1"}, {"b", "two"}, {"c", ""}, {"unused", "9"}};
    EXPECT_EQ(deck.render("title", fields), "1 xtwoy 1\n");
}

TEST(Template, ValuesAreNotRenderedAgain)
{
    Template deck = Template::from_text("v {{a}}\n", "nested.sp");
    EXPECT_EQ(deck.render("title", {{"a", "{{b}}"}}), "v {{b}}\n");
}

TEST(Template, MultiLineValueIsPlacedWhole)
{
    Template deck = Template::from_text("* s\n{{sources}}\n.end\n", "multi.sp");
    EXPECT_EQ(deck.render("title", {{"sources", "v1 a 0 1\nv2 b 0 2"}}), "* s\nv1 a 0 1\nv2 b 0 2\n.end\n");
}

TEST(Template, SingleBracesAreText)
{
    Template deck = Template::from_text("r1 a b {rvalue} }} {x\n", "braces.sp");
    EXPECT_EQ(deck.render("title", {}), "r1 a b {rvalue} }} {x\n");
}

TEST(Template, UnderscoreAndDigitsMakeAName)
{
    Template deck = Template::from_text("{{slew_low_level2}}\n", "name.sp");
    EXPECT_EQ(deck.render("title", {{"slew_low_level2", "0.36"}}), "0.36\n");
}

TEST(Template, FieldWithoutValueFailsNamingFileAndLine)
{
    Template    deck    = Template::from_text(two_parts, "two.sp");
    std::string message = error_of([&] { deck.render("block", {{"block", "tt"}}); });
    EXPECT_NE(message.find("two.sp:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("temp"), std::string::npos) << message;
}

TEST(Template, FieldWithoutValueInTheTitleFailsAtLineOne)
{
    Template    deck    = Template::from_text(two_parts, "two.sp");
    std::string message = error_of([&] { deck.render("title", {}); });
    EXPECT_NE(message.find("two.sp:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("cell"), std::string::npos) << message;
}

TEST(Template, FieldNameIsCaseSensitive)
{
    Template    deck    = Template::from_text("{{Temp}}\n", "case.sp");
    std::string message = error_of([&] { deck.render("title", {{"temp", "27"}}); });
    EXPECT_NE(message.find("case.sp:1:"), std::string::npos) << message;
}

TEST(Template, UnclosedFieldFailsNamingFileAndLine)
{
    Template    deck    = Template::from_text("t\n*@ part p\nok {{a}}\nbad {{a\n", "open.sp");
    std::string message = error_of([&] { deck.render("p", {{"a", "1"}}); });
    EXPECT_NE(message.find("open.sp:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("}}"), std::string::npos) << message;
}

TEST(Template, FieldClosedBySingleBraceIsUnclosed)
{
    Template    deck    = Template::from_text("{{a}\n", "single.sp");
    std::string message = error_of([&] { deck.render("title", {{"a", "1"}}); });
    EXPECT_NE(message.find("single.sp:1:"), std::string::npos) << message;
}

TEST(Template, SecondFieldUnclosedAfterAGoodOneFails)
{
    Template    deck    = Template::from_text("{{a}} {{a\n", "second.sp");
    std::string message = error_of([&] { deck.render("title", {{"a", "1"}}); });
    EXPECT_NE(message.find("second.sp:1:"), std::string::npos) << message;
}

TEST(Template, EmptyFieldFails)
{
    Template    deck    = Template::from_text("x\n{{}}\n", "blank.sp");
    std::string message = error_of([&] { deck.render("title", {{"", "1"}}); });
    EXPECT_NE(message.find("blank.sp:2:"), std::string::npos) << message;
}

TEST(Template, FieldWithPunctuationIsNotAName)
{
    Template    deck    = Template::from_text("{{a-b}}\n", "punct.sp");
    std::string message = error_of([&] { deck.render("title", {{"a-b", "1"}}); });
    EXPECT_NE(message.find("punct.sp:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("not a name"), std::string::npos) << message;
}

TEST(Template, FieldWithSpaceIsNotAName)
{
    Template    deck    = Template::from_text("{{ a }}\n", "space.sp");
    std::string message = error_of([&] { deck.render("title", {{"a", "1"}, {" a ", "1"}}); });
    EXPECT_NE(message.find("space.sp:1:"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

TEST(Template, LoadedTemplateNamesItsPathInErrors)
{
    const std::string path = "tests/cases/templates/unset_field.sp";
    Template          deck = Template::load(path);
    EXPECT_EQ(deck.name(), path);
    EXPECT_EQ(deck.render("block", {{"block", "tt"}, {"temp", "27"}}), "* corner tt\noption temp=27\n");

    std::string message = error_of([&] { deck.render("block", {{"block", "tt"}}); });
    EXPECT_NE(message.find(path + ":4:"), std::string::npos) << message;
}

TEST(Template, MissingFileFailsNamingIt)
{
    const std::string path    = "tests/cases/templates/absent.sp";
    std::string       message = error_of([&] { Template::load(path); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(Template, TimingDeckHasEveryPartOfASession)
{
    Template deck = Template::load("decks/timing.sp");
    for (const char* part : {"title", "preamble", "block", "point", "end"})
        EXPECT_TRUE(deck.has_part(part)) << part;
    EXPECT_EQ(deck.render("end", {}), "rusage netloadtime\necho flowell DONE\nquit\n.endc\n.end\n");
}

// ----------------------------------------------------------------------------
// Included parts
// ----------------------------------------------------------------------------

namespace {

const char* const shared_parts =
    "* shared parts\n"
    "*@ part run\n"
    "tran {{step}} {{stop}}\n"
    "*@ part bad\n"
    "ok\n"
    "meas {{unclosed\n";

}  // namespace

TEST(TemplateInclude, PartIsPlacedAtTheLineAndRenderedWithTheSameFields)
{
    flowell::test::ScratchFolder scratch;
    flowell::write_file_atomic(scratch.path() / "shared.sp", shared_parts);
    flowell::write_file_atomic(scratch.path() / "deck.sp",
                               "deck {{cell}}\n*@ part point\nalter c1 {{load}}\n*@ include shared.sp run\nprint x\n");
    Template deck = Template::load((scratch.path() / "deck.sp").string());
    EXPECT_EQ(deck.render("point", {{"load", "1f"}, {"step", "1p"}, {"stop", "2n"}}),
              "alter c1 1f\ntran 1p 2n\nprint x\n");
}

TEST(TemplateInclude, ErrorInAnIncludedLineNamesItsOwnFileAndLine)
{
    flowell::test::ScratchFolder scratch;
    flowell::write_file_atomic(scratch.path() / "shared.sp", shared_parts);
    flowell::write_file_atomic(scratch.path() / "deck.sp", "deck\n*@ part p\n*@ include shared.sp bad\n");
    Template    deck    = Template::load((scratch.path() / "deck.sp").string());
    std::string message = error_of([&] { deck.render("p", {}); });
    EXPECT_NE(message.find("shared.sp:6:"), std::string::npos) << message;

    flowell::write_file_atomic(scratch.path() / "own.sp", "t\n*@ part p\n*@ include shared.sp run\n{{a}}\n");
    Template    own        = Template::load((scratch.path() / "own.sp").string());
    std::string own_error  = error_of([&] { own.render("p", {{"step", "1p"}, {"stop", "2n"}}); });
    EXPECT_NE(own_error.find("own.sp:4:"), std::string::npos) << own_error;
}

TEST(TemplateInclude, MissingFileFailsAtTheIncludeLine)
{
    flowell::test::ScratchFolder scratch;
    flowell::write_file_atomic(scratch.path() / "deck.sp", "deck\n*@ part p\nx\n*@ include absent.sp run\n");
    std::string message = error_of([&] { Template::load((scratch.path() / "deck.sp").string()); });
    EXPECT_NE(message.find("deck.sp:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("absent.sp"), std::string::npos) << message;
}

TEST(TemplateInclude, MissingPartFailsAtTheIncludeLine)
{
    flowell::test::ScratchFolder scratch;
    flowell::write_file_atomic(scratch.path() / "shared.sp", shared_parts);
    flowell::write_file_atomic(scratch.path() / "deck.sp", "deck\n*@ include shared.sp nopart\n");
    std::string message = error_of([&] { Template::load((scratch.path() / "deck.sp").string()); });
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("no part nopart"), std::string::npos) << message;
}

TEST(TemplateInclude, TemplateThatIncludesItselfFails)
{
    flowell::test::ScratchFolder scratch;
    flowell::write_file_atomic(scratch.path() / "a.sp", "a\n*@ part p\n*@ include b.sp q\n");
    flowell::write_file_atomic(scratch.path() / "b.sp", "b\n*@ part q\n*@ include a.sp p\n");
    std::string message = error_of([&] { Template::load((scratch.path() / "a.sp").string()); });
    EXPECT_NE(message.find("b.sp:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("includes itself"), std::string::npos) << message;
}

TEST(TemplateInclude, IncludeWithoutItsPartFails)
{
    std::string message = error_of([] { Template::from_text("t\n*@ include shared.sp\n", "short.sp"); });
    EXPECT_NE(message.find("short.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("*@ include FILE PART"), std::string::npos) << message;
}
