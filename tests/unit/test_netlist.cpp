#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>

#include "common/error.hpp"
#include "kit/netlist.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

namespace {

std::string error_of(const std::string& text)
{
    return error_message([&] { udl::parse_netlist(text, "cells.spice"); });
}

std::vector<std::string> words(std::initializer_list<const char*> list)
{
    return std::vector<std::string>(list.begin(), list.end());
}

}

TEST_CASE("kit netlist cells", "[netlist]")
{
    udl::Netlist netlist = udl::read_netlist(kit_netlist());

    const udl::Subckt& inv = netlist.cell("sg13g2_inv_1");
    CHECK(inv.ports == words({"Y", "A", "VDD", "VSS"}));
    CHECK(inv.inputs == words({"A"}));
    CHECK(inv.outputs == words({"Y"}));
    CHECK(inv.power == "VDD");
    CHECK(inv.ground == "VSS");
    REQUIRE(inv.devices.size() == 2);
    CHECK(inv.devices[0].name == "XN0");
    CHECK(inv.devices[0].type == 'n');
    CHECK(inv.devices[0].w == Catch::Approx(740e-9).epsilon(1e-12));
    CHECK(inv.devices[0].l == Catch::Approx(130e-9).epsilon(1e-12));
    CHECK(inv.devices[1].type == 'p');
    CHECK(inv.devices[1].w == Catch::Approx(1.12e-6).epsilon(1e-12));
    CHECK(inv.text.rfind(".subckt sg13g2_inv_1 Y A VDD VSS\n", 0) == 0);
    CHECK(inv.text.size() > 6);
    CHECK(inv.text.substr(inv.text.size() - 6) == ".ends\n");

    const udl::Subckt& nor2 = netlist.cell("sg13g2_nor2_1");
    CHECK(nor2.inputs == words({"A", "B"}));
    CHECK(nor2.outputs == words({"Y"}));
    REQUIRE(nor2.devices.size() == 4);
    const udl::Device& upper = nor2.devices[2];
    CHECK(upper.name == "XP0");
    CHECK(upper.drain == "net1");
    CHECK(upper.gate == "A");
    CHECK(upper.source == "VDD");
    CHECK(upper.w == Catch::Approx(1.12e-6).epsilon(1e-12));
    CHECK(upper.ng == 1);
    CHECK(upper.m == 1);

    const udl::Subckt& nand3 = netlist.cell("sg13g2_nand3_1");
    CHECK(nand3.inputs == words({"A", "B", "C"}));
    CHECK(nand3.outputs == words({"Y"}));
    CHECK(nand3.devices.size() == 6);
    CHECK(nand3.devices[3].name == "XN1");
    CHECK(nand3.devices[3].l == Catch::Approx(130e-9).epsilon(1e-12));

    const udl::Subckt& ebufn = netlist.cell("sg13g2_ebufn_2");
    CHECK(ebufn.ports == words({"Z", "A", "TE_B", "VDD", "VSS"}));
    CHECK(ebufn.inputs == words({"A", "TE_B"}));
    CHECK(ebufn.outputs == words({"Z"}));
    REQUIRE(ebufn.devices.size() == 8);
    CHECK(ebufn.devices[0].w == Catch::Approx(1.48e-6).epsilon(1e-12));
    CHECK(ebufn.devices[0].ng == 2);
}

TEST_CASE("netlist syntax", "[netlist]")
{
    std::string text = "* cells\n"
                       ".SUBCKT buf Y A VDD VSS\n"
                       "XN0 net1 A VSS VSS sg13_lv_nmos\n"
                       "+ w=0.5u l=130n ng=1 m=2\n"
                       "XP0 net1 A VDD VDD sg13_lv_pmos w=1meg l=0.13u\n"
                       "XN1 Y net1 VSS VSS sg13_lv_nmos w=2e-6 l=130n ng=2\n"
                       "XP1 Y net1 VDD VDD sg13_lv_pmos w=3u l=130n\n"
                       ".Ends\n";
    udl::Netlist netlist = udl::parse_netlist(text, "cells.spice");
    const udl::Subckt& buf = netlist.cell("buf");
    CHECK(buf.line == 2);
    REQUIRE(buf.devices.size() == 4);
    CHECK(buf.devices[0].line == 3);
    CHECK(buf.devices[0].w == Catch::Approx(0.5e-6).epsilon(1e-12));
    CHECK(buf.devices[0].m == 2);
    CHECK(buf.devices[1].w == Catch::Approx(1e6));
    CHECK(buf.devices[2].ng == 2);
    CHECK(buf.devices[2].w == Catch::Approx(2e-6).epsilon(1e-12));
    CHECK(buf.inputs == words({"A"}));
    CHECK(buf.outputs == words({"Y"}));
    CHECK(buf.text == text.substr(text.find(".SUBCKT")));
}

TEST_CASE("netlist faults", "[netlist]")
{
    std::string head = ".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n";

    CHECK_THAT(error_of(head + "XP0 Y A VDD sg13_lv_pmos w=1u l=130n\n.ends\n"), ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "XP0 Y A VDD VDD sg13_lv_pmos w=1x l=130n\n.ends\n"),
               ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "XP0 Y A VDD VDD sg13_lv_pmos w=1u l 130n\n.ends\n"),
               ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "XP0 Y A VDD VDD sg13_lv_pmos l=130n\n.ends\n"), ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1.5\n.ends\n"),
               ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "XP0 Y A VDD VDD resistor w=1u l=130n\n.ends\n"), ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head + "M0 Y A VDD VDD pmos w=1u l=130n\n.ends\n"), ContainsSubstring("cells.spice:3"));
    CHECK_THAT(error_of(head), ContainsSubstring("cells.spice:1"));
    CHECK_THAT(error_of(".ends\n"), ContainsSubstring("cells.spice:1"));
    CHECK_THAT(error_of(".subckt inv Y A VDD\nXN0 Y A VDD VDD sg13_lv_nmos w=740n l=130n\n.ends\n"),
               ContainsSubstring("VSS"));
    CHECK_THAT(error_of("+ w=1u\n" + head + ".ends\n"), ContainsSubstring("cells.spice:1"));
}

TEST_CASE("netlist errors name the cell and file", "[netlist]")
{
    udl::Netlist netlist = udl::read_netlist(kit_netlist());
    try {
        netlist.cell("sg13g2_nand7_1");
        FAIL("an unknown cell was found");
    } catch (const udl::Error& error) {
        CHECK_THAT(error.what(), ContainsSubstring("sg13g2_nand7_1"));
        CHECK_THAT(error.what(), ContainsSubstring("sg13g2_stdcell.spice"));
    }

    CHECK_THROWS_WITH(udl::read_netlist("missing/cells.spice"), ContainsSubstring("missing/cells.spice"));
}

TEST_CASE("garbled netlist file", "[netlist]")
{
    std::filesystem::path file = case_file("kit/garbled_device.spice");
    CHECK_THROWS_WITH(udl::read_netlist(file), ContainsSubstring("garbled_device.spice:6"));
}

TEST_CASE("port directions agree with the kit liberty", "[netlist]")
{
    udl::Netlist netlist = udl::read_netlist(kit_netlist());
    udl::Group library = udl::read_liberty(kit_liberty());
    CHECK(netlist.cells.size() == library.children("cell").size());

    for (const auto& [name, cell] : netlist.cells) {
        const udl::Group* group = library.child("cell", name);
        INFO(name);
        REQUIRE(group);
        std::vector<std::string> inputs, outputs;
        for (const udl::Group* pin : group->children("pin")) {
            std::string direction = pin->value("direction");
            if (direction == "input")
                inputs.push_back(pin->name());
            else if (direction == "output" || direction == "inout")
                outputs.push_back(pin->name());
        }
        std::vector<std::string> found_inputs = cell.inputs, found_outputs = cell.outputs;
        for (auto* list : {&inputs, &outputs, &found_inputs, &found_outputs})
            std::sort(list->begin(), list->end());
        CHECK(found_inputs == inputs);
        CHECK(found_outputs == outputs);
    }
}
