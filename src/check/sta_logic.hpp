#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

#include "liberty/expr.hpp"
#include "liberty/tree.hpp"

namespace udl {

// structural Verilog, as Yosys write_verilog -noattr gives it and as generated below
struct Instance {
    std::string cell;
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;   // pin, net
    int line = 0;
};

struct VerilogNetlist {
    std::string file;
    std::string module;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<Instance> instances;
    std::vector<std::pair<std::string, std::string>> assigns;   // target, source net or 1'b0, 1'b1
    std::vector<int> assign_lines;                               // line of each assign
};

// one module with scalar ports, or throws Error at file:line. An escaped name is kept without its
// backslash and closing blank, and 1'h0 and 1'h1 are read as 1'b0 and 1'b1. The names differ from the
// kit netlist reader's, whose read_netlist takes the same argument.
VerilogNetlist parse_verilog(std::string_view text, const std::string& file);
VerilogNetlist read_verilog(const std::filesystem::path& file);

// a staged cell as the evaluation sees it
struct CellLogic {
    std::string cell;
    std::vector<std::string> inputs;                 // Liberty order, the state index order
    std::vector<std::string> outputs;
    std::map<std::string, BoolExpr> functions;       // by output
    std::map<std::string, BoolExpr> three_state;     // by output, where written
};

// throws Error naming file:line
CellLogic cell_logic(const Group& library);

struct InstanceState {
    std::string instance;
    std::string cell;
    unsigned state = 0;                              // index over CellLogic::inputs
};

// instance order, throws Error naming the instance and pin on a Z or unknown input,
// an undefined cell or a loop
std::vector<InstanceState> evaluate(const VerilogNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                    const std::map<std::string, bool>& inputs);

// committed vectors, one "NAME BITS" line each among comment lines that start with '#'. NAME holds
// letters, digits, '_' and '-', BITS holds '0' and '1' with bit K the K-th character from the left, and
// every vector has the same width. A blank line is refused.
struct InputVector {
    std::string name;
    std::vector<bool> bits;
    int line = 0;
};
std::vector<InputVector> read_vectors(const std::filesystem::path& file);
// primary input pK takes bit K and nK its complement, any other name or a K beyond the vector throws
std::map<std::string, bool> vector_inputs(const InputVector& vector, const VerilogNetlist& netlist);

// every cell twice, CELL_p on the p inputs and CELL_n on the n inputs from the same offset, which
// advances by the cell's input count. Every pK and nK below width is declared whether used or not, and
// every output drives a primary output of its own, named INSTANCE_PIN.
std::string generate_netlist(const std::vector<CellLogic>& cells, std::size_t width, const std::string& module);

// staged files merged into one library for Yosys and ABC. The header must be the same text in every
// file and is written once, and the cell groups are copied line by line.
std::string mapping_library(const std::vector<std::filesystem::path>& staged, const std::string& name);

}
