#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <set>
#include <sys/wait.h>

#include "check/sta_logic.hpp"
#include "common/text.hpp"
#include "liberty/tree.hpp"
#include "logic/logic.hpp"

#include "support.hpp"

using namespace udl;
using namespace udl::test;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path samples = std::filesystem::path(UDL_SOURCE_DIR) / "lib/typ_1p20V_25C";

std::vector<std::filesystem::path> sample_files()
{
    return {samples / "sg13g2_inv_1.lib", samples / "sg13g2_nand3_1.lib", samples / "sg13g2_nor2_1.lib"};
}

CellLogic logic_of(const std::filesystem::path& file)
{
    return cell_logic(read_liberty(file));
}

// the committed samples and the ebufn_2 case
std::map<std::string, CellLogic> known_cells()
{
    std::map<std::string, CellLogic> cells;
    for (const auto& file : sample_files()) {
        CellLogic logic = logic_of(file);
        cells[logic.cell] = logic;
    }
    cells["sg13g2_ebufn_2"] = logic_of(case_file("sta/ebufn_2.lib"));
    return cells;
}

// kit logic of the cells that have no committed sample, in the staged pin order
CellLogic made_logic(const std::string& cell, std::vector<std::string> inputs, const std::string& output,
                     const std::string& function)
{
    CellLogic logic;
    logic.cell = cell;
    logic.inputs = std::move(inputs);
    logic.outputs = {output};
    logic.functions.emplace(output, BoolExpr::parse(function, cell));
    return logic;
}

std::map<std::string, CellLogic> seven_cells()
{
    std::map<std::string, CellLogic> cells = known_cells();
    cells["sg13g2_a221oi_1"] =
        made_logic("sg13g2_a221oi_1", {"A1", "A2", "B1", "B2", "C1"}, "Y", "!((A1&A2)|(B1&B2)|C1)");
    cells["sg13g2_mux2_2"] = made_logic("sg13g2_mux2_2", {"A0", "A1", "S"}, "X", "(A0&!S)|(A1&S)");
    cells["sg13g2_xnor2_1"] = made_logic("sg13g2_xnor2_1", {"A", "B"}, "Y", "!(A^B)");
    return cells;
}

std::map<std::string, unsigned> states_by_instance(const std::vector<InstanceState>& states)
{
    std::map<std::string, unsigned> result;
    for (const InstanceState& state : states)
        result[state.instance] = state.state;
    return result;
}

std::string evaluation_error(const std::string& name, const std::map<std::string, bool>& inputs)
{
    VerilogNetlist netlist = read_verilog(case_file("sta/" + name));
    return error_message([&] { evaluate(netlist, known_cells(), inputs); });
}

std::string parse_error(const std::string& text)
{
    return error_message([&] { parse_verilog(text, "inline.v"); });
}

InputVector vector_of(const std::string& name, const std::string& bits)
{
    InputVector vector;
    vector.name = name;
    vector.line = 3;
    for (char bit : bits)
        vector.bits.push_back(bit == '1');
    return vector;
}

int run_shell(const std::string& command)
{
    int status = std::system(command.c_str());
    return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}

// Verilog reader

TEST_CASE("the Yosys netlist is read", "[sta_logic]")
{
    VerilogNetlist netlist = read_verilog(case_file("sta/yosys_mapped.v"));
    CHECK(netlist.module == "yosys_design");
    CHECK(netlist.inputs == std::vector<std::string>{"p0", "p1", "p2", "p3", "n0"});
    CHECK(netlist.outputs == std::vector<std::string>{"y", "z", "w", "v", "k", "q"});
    REQUIRE(netlist.instances.size() == 7);
    const Instance& mux = netlist.instances[1];
    CHECK(mux.cell == "sg13g2_mux2_2");
    CHECK(mux.name == "_4_");
    CHECK(mux.line == 34);
    CHECK(mux.pins == std::vector<std::pair<std::string, std::string>>{
                          {"A0", "p2"}, {"A1", "p1"}, {"S", "p0"}, {"X", "z"}});
    CHECK(netlist.assigns == std::vector<std::pair<std::string, std::string>>{{"q", "p1"}, {"k", "1'b0"}});
    CHECK(netlist.assign_lines == std::vector<int>{67, 68});
}

TEST_CASE("escaped names, comments and constants are read", "[sta_logic]")
{
    VerilogNetlist netlist = read_verilog(case_file("sta/hand.v"));
    CHECK(netlist.module == "hand");
    CHECK(netlist.inputs == std::vector<std::string>{"a", "b", "c", "in[0]"});
    REQUIRE(netlist.instances.size() == 4);
    CHECK(netlist.instances[0].pins == std::vector<std::pair<std::string, std::string>>{
                                           {"A", "in[0]"}, {"Y", "mid[1]"}});
    CHECK(netlist.instances[1].name == "n1");
    CHECK(netlist.instances[2].line == 23);
    CHECK(netlist.instances[3].pins.front() == std::pair<std::string, std::string>{"A", "1'b1"});
    CHECK(netlist.assigns == std::vector<std::pair<std::string, std::string>>{
                                 {"u", "c"}, {"k", "1'b0"}, {"q", "t"}});
}

TEST_CASE("the Verilog reader refuses what it does not read", "[sta_logic]")
{
    CHECK_THAT(error_message([] { read_verilog(case_file("sta/bus.v")); }),
               ContainsSubstring("bus.v:3:") && ContainsSubstring("vector"));
    CHECK_THAT(error_message([] { read_verilog(case_file("sta/two_modules.v")); }),
               ContainsSubstring("two_modules.v:8:") && ContainsSubstring("only one module"));
    CHECK_THAT(error_message([] { read_verilog(case_file("sta/missing.v")); }),
               ContainsSubstring("missing.v") && ContainsSubstring("cannot read"));

    const std::string head = "module m (a, y);\n  input a;\n  output y;\n";
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (a, y);\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("named connections"));
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (.A(a[0]), .Y(y));\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("select"));
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (.A({a}), .Y(y));\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("concatenation"));
    CHECK_THAT(parse_error(head + "  assign y = 1'bx;\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("1'bx"));
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (.A(b), .Y(y));\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("net b is not declared"));
    CHECK_THAT(parse_error(head + "  reg r;\nendmodule\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("reg"));
    CHECK_THAT(parse_error(head + "  /* open\n"), ContainsSubstring("inline.v:4:") && ContainsSubstring("comment"));
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (.A(a), .Y(y));\n"),
               ContainsSubstring("inline.v:4:") && ContainsSubstring("endmodule"));
    CHECK_THAT(parse_error("module m (a, y);\n  input a;\nendmodule\n"),
               ContainsSubstring("inline.v:1:") && ContainsSubstring("port y"));
    CHECK_THAT(parse_error("module m (a);\n  input a;\n  output a;\nendmodule\n"),
               ContainsSubstring("inline.v:3:") && ContainsSubstring("input and output"));
    CHECK_THAT(parse_error(head + "  sg13g2_inv_1 g (.A(a), .Y(y));\n  sg13g2_inv_1 g (.A(a), .Y(y));\nendmodule\n"),
               ContainsSubstring("inline.v:5:") && ContainsSubstring("instance g is declared twice"));
    CHECK_THAT(parse_error("wire a;\n"), ContainsSubstring("inline.v:1:") && ContainsSubstring("expected module"));
    CHECK_THAT(parse_error(""), ContainsSubstring("inline.v") && ContainsSubstring("expected module"));
}

// cell logic

TEST_CASE("cell logic keeps the Liberty pin order", "[sta_logic]")
{
    CellLogic nand3 = logic_of(samples / "sg13g2_nand3_1.lib");
    CHECK(nand3.cell == "sg13g2_nand3_1");
    CHECK(nand3.inputs == std::vector<std::string>{"A", "B", "C"});
    CHECK(nand3.outputs == std::vector<std::string>{"Y"});
    CHECK(nand3.three_state.empty());
    for (unsigned state = 0; state < 8; ++state)
        CHECK(nand3.functions.at("Y").eval(levels(state, nand3.inputs)) == (state != 7));

    CellLogic ebufn = logic_of(case_file("sta/ebufn_2.lib"));
    CHECK(ebufn.inputs == std::vector<std::string>{"A", "TE_B"});
    REQUIRE(ebufn.three_state.count("Z") == 1);
    CHECK(ebufn.three_state.at("Z").eval({{"A", false}, {"TE_B", true}}));
    CHECK_FALSE(ebufn.three_state.at("Z").eval({{"A", true}, {"TE_B", false}}));
}

TEST_CASE("cell logic refuses a missing function or a foreign pin", "[sta_logic]")
{
    CHECK_THAT(error_message([] { logic_of(case_file("sta/no_function.lib")); }),
               ContainsSubstring("no_function.lib:10:") && ContainsSubstring("no function"));

    std::string text = replaced(read_text(samples / "sg13g2_nor2_1.lib"), "function : \"!A&!B\"",
                                "function : \"!A&!C\"");
    CHECK_THAT(error_message([&] { cell_logic(parse_liberty(text, "nor2_c.lib")); }),
               ContainsSubstring("nor2_c.lib:") && ContainsSubstring("names C"));

    std::string garbled = replaced(read_text(samples / "sg13g2_nor2_1.lib"), "function : \"!A&!B\"",
                                   "function : \"!A&&B\"");
    CHECK_THAT(error_message([&] { cell_logic(parse_liberty(garbled, "nor2_garbled.lib")); }),
               ContainsSubstring("nor2_garbled.lib:"));
}

// evaluation

TEST_CASE("the hand netlist evaluates as worked by hand", "[sta_logic]")
{
    VerilogNetlist netlist = read_verilog(case_file("sta/hand.v"));

    // i0 = !in[0] into n1, n1 = nor(a, i0) into n2, n2 = nand3(n1, b, c), n3 = nor(1, c)
    auto first = states_by_instance(
        evaluate(netlist, known_cells(), {{"a", false}, {"b", true}, {"c", true}, {"in[0]", true}}));
    CHECK(first == std::map<std::string, unsigned>{{"i0", 1}, {"n1", 0}, {"n2", 7}, {"n3", 3}});

    auto second = states_by_instance(
        evaluate(netlist, known_cells(), {{"a", true}, {"b", false}, {"c", false}, {"in[0]", false}}));
    CHECK(second == std::map<std::string, unsigned>{{"i0", 0}, {"n1", 3}, {"n2", 0}, {"n3", 2}});
}

TEST_CASE("the Yosys netlist evaluates as worked by hand", "[sta_logic]")
{
    VerilogNetlist netlist = read_verilog(case_file("sta/yosys_mapped.v"));

    auto first = states_by_instance(evaluate(netlist, seven_cells(), vector_inputs(vector_of("v", "1100"), netlist)));
    CHECK(first == std::map<std::string, unsigned>{
                       {"_3_", 2}, {"_4_", 3}, {"_5_", 6}, {"_6_", 1}, {"_7_", 1}, {"_8_", 0}, {"_9_", 4}});

    auto second = states_by_instance(evaluate(netlist, seven_cells(), vector_inputs(vector_of("v", "0011"), netlist)));
    CHECK(second == std::map<std::string, unsigned>{
                        {"_3_", 1}, {"_4_", 4}, {"_5_", 25}, {"_6_", 0}, {"_7_", 0}, {"_8_", 3}, {"_9_", 3}});
}

TEST_CASE("a Z on an instance input fails and a driven enable passes", "[sta_logic]")
{
    VerilogNetlist netlist = read_verilog(case_file("sta/z_input.v"));
    auto driven = states_by_instance(evaluate(netlist, known_cells(), {{"p0", true}, {"p1", false}, {"n0", false}}));
    CHECK(driven == std::map<std::string, unsigned>{{"drive", 2}, {"load", 2}});

    CHECK_THAT(evaluation_error("z_input.v", {{"p0", true}, {"p1", true}, {"n0", false}}),
               ContainsSubstring("z_input.v:9:") && ContainsSubstring("instance load") &&
                   ContainsSubstring("pin A") && ContainsSubstring("Z"));
}

TEST_CASE("an unknown instance input fails naming the instance and pin", "[sta_logic]")
{
    CHECK_THAT(evaluation_error("undriven.v", {{"p0", false}}),
               ContainsSubstring("undriven.v:6:") && ContainsSubstring("instance load") &&
                   ContainsSubstring("pin B") && ContainsSubstring("no driver"));
    CHECK_THAT(evaluation_error("loop.v", {{"p0", false}}),
               ContainsSubstring("loop.v:8:") && ContainsSubstring("instance second") &&
                   ContainsSubstring("pin A") && ContainsSubstring("loop"));
    CHECK_THAT(evaluation_error("driven_twice.v", {{"p0", false}, {"p1", true}}),
               ContainsSubstring("driven_twice.v:9:") && ContainsSubstring("instance load") &&
                   ContainsSubstring("pin A") && ContainsSubstring("instance left") &&
                   ContainsSubstring("instance right"));
    CHECK_THAT(evaluation_error("undefined_cell.v", {{"p0", false}}),
               ContainsSubstring("undefined_cell.v:6:") && ContainsSubstring("instance buffer") &&
                   ContainsSubstring("sg13g2_buf_1"));
}

TEST_CASE("a loop of assigns and an unconnected input fail", "[sta_logic]")
{
    const std::string head = "module m (p0, y);\n  input p0;\n  output y;\n  wire a;\n  wire b;\n";
    VerilogNetlist looped = parse_verilog(head + "  assign a = b;\n  assign b = a;\n"
                                                 "  sg13g2_inv_1 g (.A(a), .Y(y));\nendmodule\n",
                                          "assigns.v");
    CHECK_THAT(error_message([&] { evaluate(looped, known_cells(), {{"p0", true}}); }),
               ContainsSubstring("assigns.v:8:") && ContainsSubstring("pin A") && ContainsSubstring("loop"));

    VerilogNetlist open = parse_verilog(head + "  sg13g2_nor2_1 g (.A(p0), .B(), .Y(y));\nendmodule\n", "open.v");
    CHECK_THAT(error_message([&] { evaluate(open, known_cells(), {{"p0", true}}); }),
               ContainsSubstring("open.v:6:") && ContainsSubstring("pin B") && ContainsSubstring("not connected"));

    VerilogNetlist foreign = parse_verilog(head + "  sg13g2_inv_1 g (.A(p0), .B(p0), .Y(y));\nendmodule\n", "pin.v");
    CHECK_THAT(error_message([&] { evaluate(foreign, known_cells(), {{"p0", true}}); }),
               ContainsSubstring("pin.v:6:") && ContainsSubstring("pin B"));

    VerilogNetlist twice = parse_verilog(head + "  sg13g2_inv_1 g (.A(p0), .Y(y));\n  assign y = p0;\nendmodule\n",
                                         "output.v");
    CHECK_THAT(error_message([&] { evaluate(twice, known_cells(), {{"p0", true}}); }),
               ContainsSubstring("output.v") && ContainsSubstring("net y is driven by"));
}

TEST_CASE("every primary input needs exactly its value", "[sta_logic]")
{
    CHECK_THAT(evaluation_error("z_input.v", {{"p0", true}, {"p1", false}}),
               ContainsSubstring("z_input.v") && ContainsSubstring("primary input n0 has no value"));
    CHECK_THAT(evaluation_error("z_input.v", {{"p0", true}, {"p1", false}, {"n0", false}, {"n1", true}}),
               ContainsSubstring("z_input.v") && ContainsSubstring("n1"));
}

// vectors

TEST_CASE("vectors are read with their lines", "[sta_logic]")
{
    std::vector<InputVector> vectors = read_vectors(case_file("sta/vectors.txt"));
    REQUIRE(vectors.size() == 4);
    CHECK(vectors[0].name == "zeros");
    CHECK(vectors[0].line == 3);
    CHECK(vectors[2].bits == std::vector<bool>{true, false, false, false});
    CHECK(vectors[3].name == "alternate");
    CHECK(vectors[3].line == 7);
    CHECK(vectors[3].bits == std::vector<bool>{false, true, false, true});
}

TEST_CASE("a garbled vector file fails at its line", "[sta_logic]")
{
    auto failure = [](const std::string& name) {
        return error_message([&] { read_vectors(case_file("sta/" + name)); });
    };
    CHECK_THAT(failure("vectors_width.txt"), ContainsSubstring("vectors_width.txt:3:"));
    CHECK_THAT(failure("vectors_character.txt"),
               ContainsSubstring("vectors_character.txt:3:") && ContainsSubstring("'x'"));
    CHECK_THAT(failure("vectors_duplicate.txt"),
               ContainsSubstring("vectors_duplicate.txt:4:") && ContainsSubstring("line 2"));
    CHECK_THAT(failure("vectors_none.txt"), ContainsSubstring("vectors_none.txt") && ContainsSubstring("no vector"));
    CHECK_THAT(failure("vectors_garbled.txt"), ContainsSubstring("vectors_garbled.txt:3:"));
    CHECK_THAT(failure("vectors_blank.txt"), ContainsSubstring("vectors_blank.txt:3:"));
    CHECK_THAT(failure("vectors_missing.txt"),
               ContainsSubstring("vectors_missing.txt") && ContainsSubstring("cannot read"));
}

TEST_CASE("vector inputs take a bit or its complement up to the width", "[sta_logic]")
{
    auto netlist_with = [](const std::string& inputs) {
        return parse_verilog("module m (" + inputs + ");\n  input " + inputs + ";\nendmodule\n", "ports.v");
    };

    // the last bit is just inside, the next just outside
    InputVector vector = vector_of("walk", "0110");
    auto values = vector_inputs(vector, netlist_with("p0, n0, p3, n3, p1"));
    CHECK(values == std::map<std::string, bool>{{"p0", false}, {"n0", true}, {"p3", false}, {"n3", true},
                                                {"p1", true}});
    CHECK_THAT(error_message([&] { vector_inputs(vector, netlist_with("p0, p4")); }),
               ContainsSubstring("ports.v") && ContainsSubstring("p4") && ContainsSubstring("walk"));
    CHECK_THAT(error_message([&] { vector_inputs(vector, netlist_with("n4")); }), ContainsSubstring("n4"));
    CHECK_THAT(error_message([&] { vector_inputs(vector, netlist_with("p99999999999999999999")); }),
               ContainsSubstring("p99999999999999999999"));

    for (const char* name : {"a", "q1", "p", "p01", "p1x", "P1"})
        CHECK_THAT(error_message([&] { vector_inputs(vector, netlist_with(name)); }),
                   ContainsSubstring(std::string("primary input ") + name + " is named neither"));
}

// generated netlist

TEST_CASE("the generated netlist puts the two copies in complementary states", "[sta_logic]")
{
    std::map<std::string, CellLogic> cells = known_cells();
    std::vector<CellLogic> list;
    for (const auto& entry : cells)
        list.push_back(entry.second);
    std::string text = generate_netlist(list, 4, "cells");
    CHECK(text.rfind("// Generated by udleaksheet", 0) == 0);

    VerilogNetlist netlist = parse_verilog(text, "cells.v");
    CHECK(netlist.module == "cells");
    CHECK(netlist.inputs == std::vector<std::string>{"p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"});
    REQUIRE(netlist.instances.size() == 2 * list.size());
    CHECK(netlist.assigns.empty());

    // offsets 0 (ebufn_2), 2 (inv_1), 3 (nand3_1) and 2 (nor2_1) on width 4
    const Instance& nand3 = netlist.instances[4];
    CHECK(nand3.name == "sg13g2_nand3_1_p");
    CHECK(nand3.pins == std::vector<std::pair<std::string, std::string>>{
                            {"A", "p3"}, {"B", "p0"}, {"C", "p1"}, {"Y", "sg13g2_nand3_1_p_Y"}});
    CHECK(netlist.instances[5].pins.front() == std::pair<std::string, std::string>{"A", "n3"});
    CHECK(netlist.instances[6].pins.front() == std::pair<std::string, std::string>{"A", "p2"});

    // every output its own primary output
    std::set<std::string> outputs(netlist.outputs.begin(), netlist.outputs.end());
    CHECK(outputs.size() == netlist.instances.size());
    for (const Instance& instance : netlist.instances)
        CHECK(outputs.count(instance.pins.back().second) == 1);

    std::vector<InputVector> vectors = read_vectors(case_file("sta/vectors.txt"));
    std::map<std::string, std::set<unsigned>> seen;
    for (const InputVector& vector : vectors) {
        std::vector<InstanceState> states = evaluate(netlist, cells, vector_inputs(vector, netlist));
        for (std::size_t index = 0; index + 1 < states.size(); index += 2) {
            unsigned mask = state_count(cells.at(states[index].cell).inputs.size()) - 1;
            CHECK((states[index].state ^ states[index + 1].state) == mask);
            seen[states[index].cell].insert(states[index].state);
            seen[states[index].cell].insert(states[index + 1].state);
        }

        // ebufn_2 enabled in one copy and disabled in the other
        std::map<std::string, unsigned> by_name = states_by_instance(states);
        CHECK((by_name.at("sg13g2_ebufn_2_p") & 1u) != (by_name.at("sg13g2_ebufn_2_n") & 1u));
    }
    for (const auto& [cell, states] : seen)
        CHECK(states.size() >= std::min(state_count(cells.at(cell).inputs.size()), 4u));
}

TEST_CASE("the generated netlist needs as many bits as a cell has inputs", "[sta_logic]")
{
    std::vector<CellLogic> nand3 = {logic_of(samples / "sg13g2_nand3_1.lib")};
    VerilogNetlist netlist = parse_verilog(generate_netlist(nand3, 3, "cells"), "cells.v");
    CHECK(netlist.instances[1].pins == std::vector<std::pair<std::string, std::string>>{
                                           {"A", "n0"}, {"B", "n1"}, {"C", "n2"}, {"Y", "sg13g2_nand3_1_n_Y"}});

    CHECK_THAT(error_message([&] { generate_netlist(nand3, 2, "cells"); }),
               ContainsSubstring("sg13g2_nand3_1") && ContainsSubstring("3 inputs"));
    CHECK_THAT(error_message([&] { generate_netlist(nand3, 0, "cells"); }), ContainsSubstring("no bits"));
    CHECK_THAT(error_message([&] { generate_netlist({}, 8, "cells"); }), ContainsSubstring("no staged cell"));
    CHECK_THAT(error_message([&] { generate_netlist({nand3[0], nand3[0]}, 8, "cells"); }),
               ContainsSubstring("twice"));
    CHECK_THAT(error_message([&] { generate_netlist(nand3, 8, "two words"); }), ContainsSubstring("two words"));
}

// mapping library

TEST_CASE("the mapping library copies the header once and every cell as written", "[sta_logic]")
{
    std::string text = mapping_library(sample_files(), "udleaksheet_typ_1p20V_25C");
    CHECK(text.rfind("/* Generated by udleaksheet from the staged files", 0) == 0);

    Group library = parse_liberty(text, "mapping.lib");
    CHECK(library.name() == "udleaksheet_typ_1p20V_25C");
    CHECK(library.children("cell").size() == 3);
    CHECK(library.children("operating_conditions").size() == 1);
    CHECK(library.value("leakage_power_unit") == "1pW");

    for (const auto& file : sample_files()) {
        std::string staged = read_text(file);
        std::string cell = staged.substr(staged.find("  cell ("));
        cell = cell.substr(0, cell.rfind("}"));
        CHECK(text.find(cell) != std::string::npos);
        CHECK(cell_logic(read_liberty(file)).functions.size() == 1);
    }
}

TEST_CASE("the mapping library refuses unequal headers and a cell staged twice", "[sta_logic]")
{
    auto folder = scratch_folder("sta-logic-headers");
    std::string nor2 = read_text(samples / "sg13g2_nor2_1.lib");
    write_text(folder / "other_unit.lib", replaced(nor2, "time_unit : \"1ns\"", "time_unit : \"1ps\""));
    write_text(folder / "copy.lib", nor2);

    // unequal values in both orders
    auto inv = samples / "sg13g2_inv_1.lib";
    CHECK_THAT(error_message([&] { mapping_library({inv, folder / "other_unit.lib"}, "m"); }),
               ContainsSubstring("sg13g2_inv_1.lib:8") && ContainsSubstring("other_unit.lib:8"));
    CHECK_THAT(error_message([&] { mapping_library({folder / "other_unit.lib", inv}, "m"); }),
               ContainsSubstring("sg13g2_inv_1.lib:8") && ContainsSubstring("other_unit.lib:8"));

    CHECK_THAT(error_message([&] { mapping_library({samples / "sg13g2_nor2_1.lib", folder / "copy.lib"}, "m"); }),
               ContainsSubstring("copy.lib:") && ContainsSubstring("sg13g2_nor2_1 is staged in"));
    CHECK_THAT(error_message([&] { mapping_library({inv, folder / "missing.lib"}, "m"); }),
               ContainsSubstring("missing.lib") && ContainsSubstring("cannot read"));
    CHECK_THAT(error_message([&] { mapping_library({}, "m"); }), ContainsSubstring("no staged file"));

    write_text(folder / "truncated.lib", nor2.substr(0, nor2.size() / 2));
    CHECK_THAT(error_message([&] { mapping_library({inv, folder / "truncated.lib"}, "m"); }),
               ContainsSubstring("truncated.lib:"));
}

TEST_CASE("a comment in a staged cell closes, and a brace inside it is not counted", "[sta_logic]")
{
    auto folder = scratch_folder("sta-logic-comment");
    std::string nor2 = read_text(samples / "sg13g2_nor2_1.lib");
    const std::string comment = "    /* area from the LEF,\n       not the } of the cell */\n";
    write_text(folder / "commented.lib", replaced(nor2, "    area : 7.2576;\n", comment + "    area : 7.2576;\n"));

    std::string text = mapping_library({samples / "sg13g2_inv_1.lib", folder / "commented.lib"}, "m");
    CHECK_THAT(text, ContainsSubstring(comment + "    area : 7.2576;\n"));
    Group library = parse_liberty(text, "mapping.lib");
    CHECK(library.children("cell").size() == 2);
    REQUIRE(library.child("cell", "sg13g2_nor2_1") != nullptr);
    CHECK(library.child("cell", "sg13g2_nor2_1")->child("pin", "Y") != nullptr);
}

TEST_CASE("the committed samples map with Yosys and ABC", "[sta_logic]")
{
    auto folder = scratch_folder("sta-logic-yosys");
    write_text(folder / "mapping.lib", mapping_library(sample_files(), "udleaksheet_typ_1p20V_25C"));
    write_text(folder / "design.v", "module design (input p0, input p1, input p2, input p3, output y, output z);\n"
                                    "  assign y = ~(p0 & p1 & p2);\n"
                                    "  assign z = ~(p2 | p3) | ~p0;\n"
                                    "endmodule\n");

    std::string script = "read_liberty -lib mapping.lib; read_verilog design.v; synth -flatten -top design; "
                         "abc -liberty mapping.lib -script +strash;map; opt_clean; write_verilog -noattr mapped.v";
    int status = run_shell("cd '" + folder.string() + "' && yosys -q -p '" + script + "' > yosys.log 2>&1");
    INFO(read_text(folder / "yosys.log"));
    REQUIRE(status == 0);

    VerilogNetlist netlist = read_verilog(folder / "mapped.v");
    REQUIRE_FALSE(netlist.instances.empty());
    std::set<std::string> cells;
    for (const Instance& instance : netlist.instances)
        cells.insert(instance.cell);
    for (const std::string& cell : cells)
        CHECK((cell == "sg13g2_inv_1" || cell == "sg13g2_nor2_1" || cell == "sg13g2_nand3_1"));

    auto inputs = vector_inputs(vector_of("v", "1011"), netlist);
    CHECK(evaluate(netlist, known_cells(), inputs).size() == netlist.instances.size());
}

TEST_CASE("the generated netlist links in Yosys against the mapping library", "[sta_logic]")
{
    auto folder = scratch_folder("sta-logic-link");
    std::vector<CellLogic> cells;
    for (const auto& file : sample_files())
        cells.push_back(logic_of(file));
    write_text(folder / "mapping.lib", mapping_library(sample_files(), "udleaksheet_typ_1p20V_25C"));
    write_text(folder / "cells.v", generate_netlist(cells, 8, "cells"));

    int status = run_shell("cd '" + folder.string() +
                           "' && yosys -q -p 'read_liberty -lib mapping.lib; read_verilog cells.v; "
                           "hierarchy -check -top cells' > yosys.log 2>&1");
    INFO(read_text(folder / "yosys.log"));
    CHECK(status == 0);
}
