#include "check/sta_logic.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include "check/check.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

bool simple_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool simple_part(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

bool simple_name(const std::string& name)
{
    if (name.empty() || !simple_start(name[0]))
        return false;
    return std::all_of(name.begin(), name.end(), simple_part);
}

bool is_constant(const std::string& net)
{
    return net == "1'b0" || net == "1'b1";
}

// structural Verilog tokens
enum class Kind { name, constant, symbol, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    bool escaped = false;
    int line = 0;
};

class VerilogLexer {
public:
    VerilogLexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) {
            token.line = last_line_;
            return token;
        }
        last_line_ = line_;

        char c = text_[position_];
        if (c == '\\') {
            std::size_t start = ++position_;
            while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])))
                ++position_;
            if (position_ == start)
                throw Error(at(file_, line_) + ": escaped name without characters");
            token.kind = Kind::name;
            token.escaped = true;
            token.text = std::string(text_.substr(start, position_ - start));
            return token;
        }
        if (simple_start(c)) {
            std::size_t start = position_;
            while (position_ < text_.size() && simple_part(text_[position_]))
                ++position_;
            token.kind = Kind::name;
            token.text = std::string(text_.substr(start, position_ - start));
            return token;
        }
        if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t start = position_;
            while (position_ < text_.size()
                   && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '\''
                       || text_[position_] == '_'))
                ++position_;
            token.kind = Kind::constant;
            token.text = constant(std::string(text_.substr(start, position_ - start)));
            return token;
        }
        ++position_;
        token.kind = Kind::symbol;
        token.text = std::string(1, c);
        return token;
    }

private:
    std::string constant(const std::string& text) const
    {
        std::string lower = text;
        std::transform(lower.begin(), lower.end(), lower.begin(),
                       [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
        if (lower == "1'b0" || lower == "1'h0")
            return "1'b0";
        if (lower == "1'b1" || lower == "1'h1")
            return "1'b1";
        throw Error(at(file_, line_) + ": constant " + text + " is not one of 1'b0, 1'b1, 1'h0, 1'h1");
    }

    void skip()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (text_.compare(position_, 2, "//") == 0) {
                while (position_ < text_.size() && text_[position_] != '\n')
                    ++position_;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                int opened = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos)
                    throw Error(at(file_, opened) + ": comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + position_, text_.begin() + close, '\n'));
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    std::string_view text_;
    const std::string& file_;
    std::size_t position_ = 0;
    int line_ = 1;
    int last_line_ = 1;
};

class NetlistParser {
public:
    NetlistParser(std::string_view text, const std::string& file) : lexer_(text, file), file_(file)
    {
        advance();
    }

    VerilogNetlist parse()
    {
        VerilogNetlist netlist;
        netlist.file = file_;

        if (!keyword("module"))
            fail(token_.line, "expected module, found " + describe(token_));
        int module_line = token_.line;
        advance();
        netlist.module = name("module name");

        std::vector<std::pair<std::string, int>> ports;
        expect("(");
        if (!symbol(")")) {
            do {
                int line = token_.line;
                ports.emplace_back(name("port name"), line);
                no_select();
            } while (accept(","));
        }
        expect(")");
        expect(";");

        std::map<std::string, std::string> directions;
        std::set<std::string> wires;
        std::set<std::string> instance_names;
        std::vector<std::pair<std::string, int>> uses;

        while (!keyword("endmodule")) {
            if (token_.kind == Kind::end)
                fail(token_.line, "module " + netlist.module + " is not closed by endmodule");
            int line = token_.line;
            if (keyword("input") || keyword("output") || keyword("wire")) {
                std::string kind = token_.text;
                advance();
                if (symbol("["))
                    fail(line, kind + " vector: only scalar nets are read");
                do {
                    int name_line = token_.line;
                    std::string net = name(kind + " name");
                    no_select();
                    if (kind == "wire") {
                        if (!wires.insert(net).second)
                            fail(name_line, "wire " + net + " is declared twice");
                        continue;
                    }
                    if (!directions.emplace(net, kind).second)
                        fail(name_line, net + " is declared " + directions[net] + " and " + kind);
                    (kind == "input" ? netlist.inputs : netlist.outputs).push_back(net);
                } while (accept(","));
                expect(";");
            } else if (keyword("assign")) {
                advance();
                std::string target = name("assign target");
                no_select();
                expect("=");
                std::string source = net("assign source");
                expect(";");
                uses.emplace_back(target, line);
                if (!is_constant(source))
                    uses.emplace_back(source, line);
                netlist.assigns.emplace_back(target, source);
                netlist.assign_lines.push_back(line);
            } else if (token_.kind == Kind::name && !token_.escaped && unsupported(token_.text)) {
                fail(line, token_.text + (token_.text == "module" ? ": only one module is read"
                                                                  : " is not read in a structural netlist"));
            } else if (token_.kind == Kind::name) {
                Instance instance;
                instance.cell = token_.text;
                instance.line = line;
                advance();
                if (symbol("#"))
                    fail(token_.line, "instance parameters are not read");
                instance.name = name("instance name");
                if (!instance_names.insert(instance.name).second)
                    fail(line, "instance " + instance.name + " is declared twice");
                expect("(");
                std::set<std::string> pins;
                if (!symbol(")")) {
                    do {
                        if (!symbol("."))
                            fail(token_.line, "instance " + instance.name +
                                                  ": only named connections (.PIN(net)) are read");
                        advance();
                        int pin_line = token_.line;
                        std::string pin = name("pin name");
                        if (!pins.insert(pin).second)
                            fail(pin_line, "instance " + instance.name + ": pin " + pin + " is connected twice");
                        expect("(");
                        std::string connected;
                        if (!symbol(")")) {
                            int net_line = token_.line;
                            connected = net("net");
                            if (!is_constant(connected))
                                uses.emplace_back(connected, net_line);
                        }
                        expect(")");
                        instance.pins.emplace_back(pin, connected);
                    } while (accept(","));
                }
                expect(")");
                expect(";");
                netlist.instances.push_back(std::move(instance));
            } else {
                fail(line, "unexpected " + describe(token_));
            }
        }
        advance();
        if (keyword("module"))
            fail(token_.line, "a second module: only one module is read");
        if (token_.kind != Kind::end)
            fail(token_.line, "unexpected " + describe(token_) + " after endmodule");

        // ports and nets
        std::set<std::string> listed;
        for (const auto& [port, line] : ports) {
            if (!listed.insert(port).second)
                fail(line, "port " + port + " is listed twice");
            if (!directions.count(port))
                fail(line, "port " + port + " is declared neither input nor output");
        }
        for (const auto& [net, direction] : directions)
            if (!listed.count(net))
                fail(module_line, direction + " " + net + " is not in the port list of " + netlist.module);
        for (const auto& [net, line] : uses)
            if (!directions.count(net) && !wires.count(net))
                fail(line, "net " + net + " is not declared");
        return netlist;
    }

private:
    static bool unsupported(const std::string& word)
    {
        static const std::set<std::string> words = {
            "module", "inout", "reg", "tri", "wand", "wor", "supply0", "supply1", "always", "initial",
            "parameter", "localparam", "function", "task", "generate", "genvar", "integer", "real",
            "specify", "defparam", "logic", "macromodule", "primitive"};
        return words.count(word) > 0;
    }

    static std::string describe(const Token& token)
    {
        switch (token.kind) {
        case Kind::end: return "end of file";
        case Kind::name: return (token.escaped ? "'\\" : "'") + token.text + "'";
        default: return "'" + token.text + "'";
        }
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(at(file_, line) + ": " + message);
    }

    void advance() { token_ = lexer_.next(); }

    bool keyword(const char* word) const
    {
        return token_.kind == Kind::name && !token_.escaped && token_.text == word;
    }

    bool symbol(const char* text) const
    {
        return token_.kind == Kind::symbol && token_.text == text;
    }

    bool accept(const char* text)
    {
        if (!symbol(text))
            return false;
        advance();
        return true;
    }

    void expect(const char* text)
    {
        if (!accept(text))
            fail(token_.line, std::string("expected '") + text + "', found " + describe(token_));
    }

    void no_select() const
    {
        if (symbol("["))
            fail(token_.line, "bit or part select: only scalar nets are read");
    }

    std::string name(const std::string& what)
    {
        if (token_.kind != Kind::name)
            fail(token_.line, "expected " + what + ", found " + describe(token_));
        std::string text = token_.text;
        advance();
        return text;
    }

    std::string net(const std::string& what)
    {
        if (token_.kind == Kind::constant) {
            std::string text = token_.text;
            advance();
            return text;
        }
        if (symbol("{"))
            fail(token_.line, "concatenation: only scalar nets are read");
        std::string text = name(what);
        no_select();
        return text;
    }

    VerilogLexer lexer_;
    const std::string& file_;
    Token token_;
};

// four-valued net levels
enum class Level { zero, one, z, x };

struct NetValue {
    Level level = Level::x;
    std::string why;
};

struct Driver {
    enum class Kind { input, instance, assign } kind = Kind::input;
    std::size_t index = 0;
    std::string pin;
};

class Evaluator {
public:
    Evaluator(const VerilogNetlist& netlist, const std::map<std::string, CellLogic>& cells,
              const std::map<std::string, bool>& inputs)
        : netlist_(netlist), cells_(cells), inputs_(inputs)
    {
    }

    std::vector<InstanceState> run()
    {
        check_inputs();
        link();

        states_.resize(netlist_.instances.size());
        progress_.assign(netlist_.instances.size(), Progress::waiting);
        outputs_.resize(netlist_.instances.size());
        for (std::size_t index = 0; index < netlist_.instances.size(); ++index)
            if (progress_[index] == Progress::waiting)
                run_instance(index);

        // nets that feed no instance input and still have two drivers
        for (const auto& [net, sources] : drivers_)
            if (sources.size() > 1)
                throw Error(netlist_.file + ": net " + net + " is driven by " + driver_name(sources[0]) + " and " +
                            driver_name(sources[1]));

        std::vector<InstanceState> result;
        for (std::size_t index = 0; index < netlist_.instances.size(); ++index)
            result.push_back({netlist_.instances[index].name, netlist_.instances[index].cell, states_[index]});
        return result;
    }

private:
    enum class Progress { waiting, active, done };

    void check_inputs() const
    {
        std::set<std::string> primary(netlist_.inputs.begin(), netlist_.inputs.end());
        for (const std::string& input : netlist_.inputs)
            if (!inputs_.count(input))
                throw Error(netlist_.file + ": primary input " + input + " has no value");
        for (const auto& entry : inputs_)
            if (!primary.count(entry.first))
                throw Error(netlist_.file + ": a value is given for " + entry.first +
                            ", which is not a primary input of " + netlist_.module);
    }

    std::string place(const Instance& instance) const
    {
        return at(netlist_.file, instance.line) + ": instance " + instance.name + " (" + instance.cell + ")";
    }

    void link()
    {
        for (const std::string& input : netlist_.inputs)
            drivers_[input].push_back({Driver::Kind::input, 0, input});

        for (std::size_t index = 0; index < netlist_.instances.size(); ++index) {
            const Instance& instance = netlist_.instances[index];
            auto found = cells_.find(instance.cell);
            if (found == cells_.end())
                throw Error(place(instance) + ": no staged cell defines " + instance.cell);
            const CellLogic& logic = found->second;

            for (const auto& [pin, net] : instance.pins) {
                bool input = std::count(logic.inputs.begin(), logic.inputs.end(), pin) > 0;
                bool output = std::count(logic.outputs.begin(), logic.outputs.end(), pin) > 0;
                if (!input && !output)
                    throw Error(place(instance) + ", pin " + pin + ": " + instance.cell + " has no such pin");
                if (output && is_constant(net))
                    throw Error(place(instance) + ", pin " + pin + ": an output drives the constant " + net);
                if (output && !net.empty())
                    drivers_[net].push_back({Driver::Kind::instance, index, pin});
            }
            for (const std::string& pin : logic.inputs)
                if (connection(instance, pin).empty())
                    throw Error(place(instance) + ", pin " + pin + ": input is not connected");
        }

        for (std::size_t index = 0; index < netlist_.assigns.size(); ++index)
            drivers_[netlist_.assigns[index].first].push_back({Driver::Kind::assign, index, ""});
    }

    static std::string connection(const Instance& instance, const std::string& pin)
    {
        for (const auto& [name, net] : instance.pins)
            if (name == pin)
                return net;
        return "";
    }

    std::string driver_name(const Driver& driver) const
    {
        switch (driver.kind) {
        case Driver::Kind::input:
            return "primary input " + driver.pin;
        case Driver::Kind::instance: {
            const Instance& instance = netlist_.instances[driver.index];
            return "instance " + instance.name + " pin " + driver.pin + " (line " + std::to_string(instance.line) +
                   ")";
        }
        case Driver::Kind::assign: {
            int line = driver.index < netlist_.assign_lines.size() ? netlist_.assign_lines[driver.index] : 0;
            return line > 0 ? "the assign at line " + std::to_string(line) : "an assign";
        }
        }
        return "";
    }

    NetValue net_value(const std::string& net)
    {
        if (net == "1'b0")
            return {Level::zero, ""};
        if (net == "1'b1")
            return {Level::one, ""};
        auto known = known_.find(net);
        if (known != known_.end())
            return known->second;

        auto found = drivers_.find(net);
        if (found == drivers_.end() || found->second.empty())
            return known_[net] = {Level::x, "net " + net + " has no driver"};
        const std::vector<Driver>& sources = found->second;
        if (sources.size() > 1)
            return known_[net] = {Level::x, "net " + net + " is driven by " + driver_name(sources[0]) + " and " +
                                                driver_name(sources[1])};

        const Driver& driver = sources.front();
        switch (driver.kind) {
        case Driver::Kind::input:
            return known_[net] = {inputs_.at(net) ? Level::one : Level::zero, ""};
        case Driver::Kind::assign: {
            if (!active_nets_.insert(net).second)
                return {Level::x, "net " + net + " closes a loop of assigns"};
            NetValue value = net_value(netlist_.assigns[driver.index].second);
            active_nets_.erase(net);
            return known_[net] = value;
        }
        case Driver::Kind::instance: {
            if (progress_[driver.index] == Progress::active)
                return {Level::x, "net " + net + " closes a combinational loop through instance " +
                                      netlist_.instances[driver.index].name};
            if (progress_[driver.index] == Progress::waiting)
                run_instance(driver.index);
            return known_[net] = {outputs_[driver.index].at(driver.pin), ""};
        }
        }
        return {Level::x, "net " + net + " is unknown"};
    }

    void run_instance(std::size_t index)
    {
        const Instance& instance = netlist_.instances[index];
        const CellLogic& logic = cells_.at(instance.cell);
        progress_[index] = Progress::active;

        std::map<std::string, bool> levels;
        unsigned state = 0;
        std::size_t count = logic.inputs.size();
        for (std::size_t input = 0; input < count; ++input) {
            const std::string& pin = logic.inputs[input];
            std::string net = connection(instance, pin);
            NetValue value = net_value(net);
            if (value.level == Level::z)
                throw Error(place(instance) + ", pin " + pin + ": net " + net +
                            " is Z, and a three-state output may drive only a primary output");
            if (value.level == Level::x)
                throw Error(place(instance) + ", pin " + pin + ": " + value.why);
            bool high = value.level == Level::one;
            levels[pin] = high;
            if (high)
                state |= 1u << (count - 1 - input);
        }

        for (const std::string& output : logic.outputs) {
            auto three_state = logic.three_state.find(output);
            if (three_state != logic.three_state.end() && three_state->second.eval(levels)) {
                outputs_[index][output] = Level::z;
                continue;
            }
            auto function = logic.functions.find(output);
            if (function == logic.functions.end())
                throw Error(place(instance) + ", pin " + output + ": " + instance.cell + " has no function for it");
            outputs_[index][output] = function->second.eval(levels) ? Level::one : Level::zero;
        }

        states_[index] = state;
        progress_[index] = Progress::done;
    }

    const VerilogNetlist& netlist_;
    const std::map<std::string, CellLogic>& cells_;
    const std::map<std::string, bool>& inputs_;
    std::map<std::string, std::vector<Driver>> drivers_;
    std::map<std::string, NetValue> known_;
    std::set<std::string> active_nets_;
    std::vector<Progress> progress_;
    std::vector<std::map<std::string, Level>> outputs_;
    std::vector<unsigned> states_;
};


// line of the brace that closes the group opened at or after the given line
int closing_line(const std::vector<std::string>& lines, int first, const std::string& file)
{
    int depth = 0;
    bool opened = false;
    bool comment = false;
    bool quoted = false;
    for (int line = first; line <= static_cast<int>(lines.size()); ++line) {
        const std::string& text = lines[line - 1];
        for (std::size_t position = 0; position < text.size(); ++position) {
            char c = text[position];
            if (comment) {
                if (text.compare(position, 2, "*/") == 0) {
                    comment = false;
                    ++position;
                }
            } else if (quoted) {
                if (c == '\\')
                    ++position;
                else if (c == '"')
                    quoted = false;
            } else if (text.compare(position, 2, "/*") == 0) {
                comment = true;
                ++position;
            } else if (c == '"') {
                quoted = true;
            } else if (c == '{') {
                ++depth;
                opened = true;
            } else if (c == '}') {
                if (--depth == 0 && opened) {
                    if (!trim(text.substr(position + 1)).empty())
                        throw Error(at(file, line) + ": text follows the brace that closes the cell group");
                    return line;
                }
            }
        }
    }
    throw Error(at(file, first) + ": cell group is not closed");
}

struct StagedText {
    std::string file;
    std::string library;
    int header_first = 0;
    std::vector<std::string> header;
    std::vector<std::pair<std::string, std::string>> cells;   // name, text
    std::vector<int> cell_lines;
};

StagedText staged_text(const std::filesystem::path& path)
{
    StagedText staged;
    staged.file = path.string();
    std::string text = read_file(path, "staged Liberty");
    Group library = parse_liberty(text, staged.file);
    if (library.type != "library")
        throw Error(at(staged.file, library.line) + ": " + library.type + " group where a library is expected");
    staged.library = library.name();

    std::vector<const Group*> cells = library.children("cell");
    if (cells.empty())
        throw Error(at(staged.file, library.line) + ": library " + staged.library + " holds no cell");
    int first_cell = cells.front()->line;

    // the header must come before every cell, so it can be copied once
    for (const Attribute& attribute : library.attributes)
        if (attribute.line >= first_cell)
            throw Error(at(staged.file, attribute.line) + ": " + attribute.name + " follows the first cell");
    for (const Group& group : library.groups)
        if (group.type != "cell" && group.line >= first_cell)
            throw Error(at(staged.file, group.line) + ": " + group.type + " group follows the first cell");

    std::vector<std::string> lines = text_lines(text);
    const std::string& opening = lines.at(library.line - 1);
    if (trim(opening).empty() || trim(opening).back() != '{')
        throw Error(at(staged.file, library.line) + ": the library line must end with its opening brace");
    staged.header_first = library.line + 1;
    staged.header.assign(lines.begin() + library.line, lines.begin() + first_cell - 1);

    for (const Group* cell : cells) {
        const std::string& start = lines.at(cell->line - 1);
        if (trim(start).rfind("cell", 0) != 0)
            throw Error(at(staged.file, cell->line) + ": cell " + cell->name() + " must start its own line");
        int last = closing_line(lines, cell->line, staged.file);
        std::string body;
        for (int line = cell->line; line <= last; ++line)
            body += lines[line - 1] + "\n";
        staged.cells.emplace_back(cell->name(), body);
        staged.cell_lines.push_back(cell->line);
    }
    return staged;
}

}

VerilogNetlist parse_verilog(std::string_view text, const std::string& file)
{
    return NetlistParser(text, file).parse();
}

VerilogNetlist read_verilog(const std::filesystem::path& file)
{
    return parse_verilog(read_file(file, "netlist"), file.string());
}

CellLogic cell_logic(const Group& library)
{
    const Group& cell = only_cell(library);
    CellLogic logic;
    logic.cell = cell.name();
    logic.inputs = input_pins(cell);
    std::set<std::string> inputs(logic.inputs.begin(), logic.inputs.end());
    if (inputs.size() != logic.inputs.size())
        throw Error(at(cell.file, cell.line) + ": cell " + logic.cell + " names an input pin twice");

    auto expression = [&](const Group& pin, const Attribute& attribute) {
        std::string where = at(pin.file, attribute.line);
        if (attribute.values.size() != 1)
            throw Error(where + ": " + attribute.name + " of pin " + pin.name() + " takes one string");
        BoolExpr parsed = BoolExpr::parse(attribute.values.front(), where);
        for (const std::string& name : parsed.variables())
            if (!inputs.count(name))
                throw Error(where + ": " + attribute.name + " \"" + attribute.values.front() + "\" names " + name +
                            ", which is not an input pin of " + logic.cell);
        return parsed;
    };

    for (const Group* pin : cell.children("pin")) {
        std::string direction = pin->value("direction");
        if (direction == "input")
            continue;
        if (direction != "output")
            throw Error(at(pin->file, pin->line) + ": pin " + pin->name() + " of " + logic.cell + " has direction " +
                        direction + ", and only input and output are evaluated");
        if (std::count(logic.outputs.begin(), logic.outputs.end(), pin->name()) || inputs.count(pin->name()))
            throw Error(at(pin->file, pin->line) + ": cell " + logic.cell + " names pin " + pin->name() + " twice");
        const Attribute* function = pin->attribute("function");
        if (!function)
            throw Error(at(pin->file, pin->line) + ": output " + pin->name() + " of " + logic.cell +
                        " has no function");
        logic.outputs.push_back(pin->name());
        logic.functions.emplace(pin->name(), expression(*pin, *function));
        if (const Attribute* three_state = pin->attribute("three_state"))
            logic.three_state.emplace(pin->name(), expression(*pin, *three_state));
    }
    if (logic.outputs.empty())
        throw Error(at(cell.file, cell.line) + ": cell " + logic.cell + " has no output pin");
    return logic;
}

std::vector<InstanceState> evaluate(const VerilogNetlist& netlist, const std::map<std::string, CellLogic>& cells,
                                    const std::map<std::string, bool>& inputs)
{
    return Evaluator(netlist, cells, inputs).run();
}

std::vector<InputVector> read_vectors(const std::filesystem::path& file)
{
    std::string name = file.string();
    std::vector<std::string> lines = text_lines(read_file(file, "vectors"));
    std::vector<InputVector> vectors;
    std::map<std::string, int> seen;

    for (std::size_t index = 0; index < lines.size(); ++index) {
        int line = static_cast<int>(index) + 1;
        const std::string& text = lines[index];
        if (!text.empty() && text[0] == '#')
            continue;

        std::size_t space = text.find(' ');
        std::string vector_name = text.substr(0, space);
        std::string bits = space == std::string::npos ? "" : text.substr(space + 1);
        bool named = !vector_name.empty() && std::all_of(vector_name.begin(), vector_name.end(), [](char c) {
            return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-';
        });
        if (!named || bits.empty() || bits.find_first_of(" \t\r") != std::string::npos)
            throw Error(at(name, line) + ": expected a comment starting with '#' or a vector \"NAME BITS\"");
        std::size_t wrong = bits.find_first_not_of("01");
        if (wrong != std::string::npos)
            throw Error(at(name, line) + ": vector " + vector_name + " holds '" + bits.substr(wrong, 1) +
                        "', and its bits are 0 or 1");
        if (!vectors.empty() && bits.size() != vectors.front().bits.size())
            throw Error(at(name, line) + ": vector " + vector_name + " has " + std::to_string(bits.size()) +
                        " bits, and " + vectors.front().name + " (line " + std::to_string(vectors.front().line) +
                        ") has " + std::to_string(vectors.front().bits.size()));
        auto [previous, inserted] = seen.emplace(vector_name, line);
        if (!inserted)
            throw Error(at(name, line) + ": vector " + vector_name + " is named at line " +
                        std::to_string(previous->second) + " too");

        InputVector vector;
        vector.name = vector_name;
        vector.line = line;
        for (char bit : bits)
            vector.bits.push_back(bit == '1');
        vectors.push_back(std::move(vector));
    }
    if (vectors.empty())
        throw Error(name + ": no vector");
    return vectors;
}

std::map<std::string, bool> vector_inputs(const InputVector& vector, const VerilogNetlist& netlist)
{
    std::map<std::string, bool> values;
    for (const std::string& input : netlist.inputs) {
        bool digits = input.size() > 1 && std::all_of(input.begin() + 1, input.end(), [](char c) {
            return std::isdigit(static_cast<unsigned char>(c));
        });
        if ((input[0] != 'p' && input[0] != 'n') || !digits || (input.size() > 2 && input[1] == '0'))
            throw Error(netlist.file + ": primary input " + input + " is named neither pK nor nK");
        std::size_t bit = 0;
        for (std::size_t digit = 1; digit < input.size() && bit <= vector.bits.size(); ++digit)
            bit = bit * 10 + static_cast<std::size_t>(input[digit] - '0');
        if (bit >= vector.bits.size())
            throw Error(netlist.file + ": primary input " + input + " is beyond vector " + vector.name + " (line " +
                        std::to_string(vector.line) + "), which has " + std::to_string(vector.bits.size()) +
                        " bits");
        values[input] = input[0] == 'p' ? vector.bits[bit] : !vector.bits[bit];
    }
    return values;
}

std::string generate_netlist(const std::vector<CellLogic>& cells, std::size_t width, const std::string& module)
{
    if (!simple_name(module))
        throw Error("generated netlist: module name '" + module + "' is not a plain Verilog name");
    if (width == 0)
        throw Error("generated netlist: the vectors have no bits");
    if (cells.empty())
        throw Error("generated netlist: no staged cell");

    std::vector<std::string> inputs;
    for (const char* side : {"p", "n"})
        for (std::size_t bit = 0; bit < width; ++bit)
            inputs.push_back(side + std::to_string(bit));

    std::vector<std::string> outputs;
    std::string body;
    std::set<std::string> names;
    std::size_t offset = 0;
    for (const CellLogic& cell : cells) {
        if (!simple_name(cell.cell))
            throw Error("generated netlist: cell name '" + cell.cell + "' is not a plain Verilog name");
        if (!names.insert(cell.cell).second)
            throw Error("generated netlist: cell " + cell.cell + " is given twice");
        if (cell.inputs.size() > width)
            throw Error("generated netlist: cell " + cell.cell + " has " + std::to_string(cell.inputs.size()) +
                        " inputs, more than the " + std::to_string(width) + " bits of a vector");
        if (cell.outputs.empty())
            throw Error("generated netlist: cell " + cell.cell + " has no output");
        for (const std::string& pin : cell.inputs)
            if (!simple_name(pin))
                throw Error("generated netlist: pin '" + pin + "' of " + cell.cell + " is not a plain Verilog name");
        for (const std::string& pin : cell.outputs)
            if (!simple_name(pin))
                throw Error("generated netlist: pin '" + pin + "' of " + cell.cell + " is not a plain Verilog name");

        for (const char* side : {"p", "n"}) {
            std::string instance = cell.cell + "_" + side;
            body += "  " + cell.cell + " " + instance + " (\n";
            std::vector<std::string> connections;
            for (std::size_t input = 0; input < cell.inputs.size(); ++input)
                connections.push_back("." + cell.inputs[input] + "(" + side +
                                      std::to_string((offset + input) % width) + ")");
            for (const std::string& pin : cell.outputs) {
                outputs.push_back(instance + "_" + pin);
                connections.push_back("." + pin + "(" + outputs.back() + ")");
            }
            for (std::size_t index = 0; index < connections.size(); ++index)
                body += "    " + connections[index] + (index + 1 < connections.size() ? ",\n" : "\n");
            body += "  );\n";
        }
        offset = (offset + cell.inputs.size()) % width;
    }

    std::string text = "// Generated by udleaksheet from the staged cells. Do not edit.\n";
    text += "module " + module + " (\n";
    std::vector<std::string> ports = inputs;
    ports.insert(ports.end(), outputs.begin(), outputs.end());
    for (std::size_t index = 0; index < ports.size(); ++index)
        text += "  " + ports[index] + (index + 1 < ports.size() ? ",\n" : "\n");
    text += ");\n";
    for (const std::string& input : inputs)
        text += "  input " + input + ";\n";
    for (const std::string& output : outputs)
        text += "  output " + output + ";\n";
    text += body;
    text += "endmodule\n";
    return text;
}

std::string mapping_library(const std::vector<std::filesystem::path>& staged, const std::string& name)
{
    if (!simple_name(name))
        throw Error("mapping library: name '" + name + "' is not a plain Liberty name");
    if (staged.empty())
        throw Error("mapping library " + name + ": no staged file");

    std::vector<StagedText> files;
    std::map<std::string, std::string> cells;   // cell, file
    for (const std::filesystem::path& path : staged) {
        StagedText file = staged_text(path);
        for (std::size_t index = 0; index < file.cells.size(); ++index) {
            auto [previous, inserted] = cells.emplace(file.cells[index].first, file.file);
            if (!inserted)
                throw Error(at(file.file, file.cell_lines[index]) + ": cell " + file.cells[index].first +
                            " is staged in " + previous->second + " too");
        }

        const StagedText& first = files.empty() ? file : files.front();
        std::size_t common = std::min(first.header.size(), file.header.size());
        std::size_t differ = 0;
        while (differ < common && first.header[differ] == file.header[differ])
            ++differ;
        if (differ < common || first.header.size() != file.header.size())
            throw Error("library headers differ: " + at(first.file, first.header_first + static_cast<int>(differ)) +
                        " and " + at(file.file, file.header_first + static_cast<int>(differ)));
        files.push_back(std::move(file));
    }

    std::string text = "/* Generated by udleaksheet from the staged files. Do not edit. */\n";
    text += "library (" + name + ") {\n";
    for (const std::string& line : files.front().header)
        text += line + "\n";
    for (const StagedText& file : files)
        for (const auto& cell : file.cells)
            text += cell.second;
    text += "}\n";
    return text;
}

}
