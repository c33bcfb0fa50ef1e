// ----------------------------------------------------------------------------
// test_netlist.cpp    Inner nodes of a cell's subcircuit
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"
#include "config/config.hpp"
#include "spice/netlist.hpp"

using flowell::Error;
using flowell::spice::subckt_inner_node_file;
using flowell::spice::subckt_inner_nodes;

namespace {

const std::string case_file = "tests/cases/netlist/inner_nodes.spice";

std::vector<std::string> inner_of(const std::string& cell)
{
    return subckt_inner_node_file(case_file, cell);
}

std::string error_of(const std::string& cell)
{
    try {
        inner_of(cell);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

TEST(NetlistInnerNodes, NodesThatAreNotPortsInOrderOfFirstUse)
{
    // X is a port given on a continuation line; the second device continues too
    EXPECT_EQ(inner_of("stack_cell"), (std::vector<std::string>{"mid_1", "top_2#"}));
}

TEST(NetlistInnerNodes, CellOfPortsOnlyHasNone)
{
    EXPECT_TRUE(inner_of("no_inner").empty());
}

TEST(NetlistInnerNodes, KitIsolationCellHasItsTwoInnerNodes)
{
    flowell::Config config = flowell::read_config("config/flowell.toml");
    EXPECT_EQ(subckt_inner_node_file(config.kit_netlist, "sky130_fd_sc_hd__lpflow_isobufsrc_2"),
              (std::vector<std::string>{"a_251_21#", "a_27_297#"}));
}

TEST(NetlistInnerNodes, LineOtherThanAnInstanceFails)
{
    std::string error = error_of("resistor_inside");
    EXPECT_TRUE(contains(error, case_file + ":20:")) << error;
    EXPECT_TRUE(contains(error, "R1 Y inner 1k")) << error;
}

TEST(NetlistInnerNodes, InstanceWithoutNodesFails)
{
    std::string error = error_of("name_only");
    EXPECT_TRUE(contains(error, case_file + ":24:")) << error;
    EXPECT_TRUE(contains(error, "it needs a node and a name")) << error;
}

TEST(NetlistInnerNodes, SubcircuitWithoutEndsFails)
{
    std::string error = error_of("unclosed");
    EXPECT_TRUE(contains(error, "has no .ends")) << error;
}

TEST(NetlistInnerNodes, MissingSubcircuitFails)
{
    std::string error = error_of("nocell");
    EXPECT_TRUE(contains(error, "no .subckt nocell")) << error;
}

TEST(NetlistInnerNodes, MissingFileFails)
{
    EXPECT_THROW(subckt_inner_node_file("tests/cases/netlist/none.spice", "stack_cell"), Error);
}

TEST(NetlistInnerNodes, TextOfTheCallerIsNamedInErrors)
{
    std::string text = ".subckt one A Y\nX0 Y A sub\nC1 Y 0 1f\n.ends\n";
    try {
        subckt_inner_nodes(text, "one", "given text");
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "given text:3:")) << error.what();
    }
}
