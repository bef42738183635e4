#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <map>

#include "common/error.hpp"
#include "liberty/numbers.hpp"
#include "liberty/tree.hpp"

#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace udl::test;

namespace {

std::string error_of(const std::string& text)
{
    return error_message([&] { udl::parse_liberty(text, "test.lib"); });
}

}

TEST_CASE("kit liberty", "[liberty-tree]")
{
    auto start = std::chrono::steady_clock::now();
    udl::Group library = udl::read_liberty(kit_liberty());
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    CHECK(seconds < 1.0);

    CHECK(library.type == "library");
    CHECK(library.name() == "sg13g2_stdcell_typ_1p20V_25C");
    CHECK(library.value("leakage_power_unit") == "1pW");
    CHECK(library.number("nom_voltage") == 1.2);
    const udl::Attribute* unit = library.attribute("capacitive_load_unit");
    REQUIRE(unit);
    CHECK(unit->complex);
    CHECK(unit->values == std::vector<std::string>{"1", "pf"});
    CHECK(library.children("cell").size() == 84);

    const udl::Group* nor2 = library.child("cell", "sg13g2_nor2_1");
    REQUIRE(nor2);
    CHECK(nor2->line == 22076);
    CHECK(nor2->number("area") == 7.2576);
    std::vector<const udl::Group*> leakage = nor2->children("leakage_power");
    REQUIRE(leakage.size() == 4);
    std::map<std::string, double> power;
    for (const udl::Group* group : leakage)
        power[group->value("when")] = group->number("value");
    CHECK(power == std::map<std::string, double>{{"!A&!B", 87.0854}, {"!A&B", 103.601}, {"A&!B", 75.3193}, {"A&B", 65.6883}});
    CHECK(leakage[0]->attribute("value")->line == 22081);

    const udl::Group* y = nor2->child("pin", "Y");
    REQUIRE(y);
    CHECK(y->value("function") == "!(A+B)");
    const udl::Group* rise = y->children("timing")[0]->children("cell_rise")[0];
    const udl::Attribute* values = rise->attribute("values");
    REQUIRE(values);
    CHECK(values->values.size() == 7);
    CHECK(values->values[0].rfind("0.0419479, 0.172917", 0) == 0);
}

TEST_CASE("liberty syntax", "[liberty-tree]")
{
    std::string text = "/* header\n   comment */\n"
                       "library (demo) {\n"
                       "  date : \"Tue Nov  4 21:19:14 2025\";\n"
                       "  delay_model : table_lookup;\n"
                       "  define (a, b, \"c d\");\n"
                       "  cell (\"x\") {\n"
                       "    statetable (\"CLK GATE\", \"int_GATE\") {\n"
                       "      table : \"L L : - : L ,\\\n"
                       "               H - : - : N \";\n"
                       "    }\n"
                       "    values ( \\\n"
                       "      \"1, 2\", \\\n"
                       "      \"3, 4\" \\\n"
                       "    );\n"
                       "    leakage_power () { value : -1.5e-3; }\n"
                       "  }\n"
                       "}\n";
    udl::Group library = udl::parse_liberty(text, "demo.lib");
    CHECK(library.line == 3);
    CHECK(library.file == "demo.lib");
    CHECK(library.value("date") == "Tue Nov  4 21:19:14 2025");
    CHECK(library.value("delay_model") == "table_lookup");
    CHECK(library.attribute("define")->values == std::vector<std::string>{"a", "b", "c d"});

    const udl::Group* cell = library.child("cell", "x");
    REQUIRE(cell);
    CHECK(cell->line == 7);
    const udl::Group* table = cell->children("statetable")[0];
    CHECK(table->names == std::vector<std::string>{"CLK GATE", "int_GATE"});
    CHECK(table->value("table") == "L L : - : L ,               H - : - : N ");
    const udl::Attribute* values = cell->attribute("values");
    REQUIRE(values);
    CHECK(values->line == 12);
    CHECK(values->values == std::vector<std::string>{"1, 2", "3, 4"});
    const udl::Group* leakage = cell->children("leakage_power")[0];
    CHECK(leakage->names.empty());
    CHECK(leakage->line == 16);
    CHECK(leakage->number("value") == -1.5e-3);
}

TEST_CASE("liberty faults", "[liberty-tree]")
{
    CHECK_THROWS_WITH(udl::read_liberty(case_file("liberty/truncated.lib")), ContainsSubstring("truncated.lib:10"));
    CHECK_THROWS_WITH(udl::read_liberty(case_file("liberty/garbled_attribute.lib")),
                      ContainsSubstring("garbled_attribute.lib:6"));
    CHECK_THROWS_WITH(udl::read_liberty(case_file("liberty/missing.lib")), ContainsSubstring("missing.lib"));

    CHECK_THAT(error_of("library (a) {\n  x : 1;\n}\n}\n"), ContainsSubstring("test.lib:4"));
    CHECK_THAT(error_of("library (a) {\n  cell (b) {\n  x : 1;\n  }\n"), ContainsSubstring("test.lib:4"));
    CHECK_THAT(error_of("library (a) {\n  cell (b) {\n  x : 1;\n  }\n"), ContainsSubstring("opened at line 1"));
    CHECK_THAT(error_of("library (a) {\n  x : 1 }\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of("library (a) {\n  x (1, 2)\n  y : 1;\n}\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of("library (a) {\n  x (1 2);\n}\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of("library (a) {\n  x : \"open;\n}\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of("library (a) {\n  /* open\n}\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of("library (a) {\n  x = 1;\n}\n"), ContainsSubstring("test.lib:2"));
    CHECK_THAT(error_of(""), ContainsSubstring("test.lib"));
}

TEST_CASE("liberty missing attribute", "[liberty-tree]")
{
    udl::Group library = udl::parse_liberty("library (a) {\n  cell (b) {\n    area : wide;\n  }\n}\n", "test.lib");
    const udl::Group* cell = library.child("cell", "b");
    REQUIRE(cell);
    CHECK(cell->attribute("cell_leakage_power") == nullptr);
    CHECK_THROWS_WITH(cell->value("cell_leakage_power"), ContainsSubstring("test.lib:2"));
    CHECK_THROWS_WITH(cell->value("cell_leakage_power"), ContainsSubstring("cell_leakage_power"));
    CHECK_THROWS_WITH(cell->number("area"), ContainsSubstring("test.lib:3"));
    CHECK(library.child("cell", "c") == nullptr);
}

TEST_CASE("an escaped quote stays inside a quoted string", "[liberty-tree]")
{
    udl::Group library = udl::parse_liberty("library (a) {\n  note : \"say \\\"hi\\\" twice\";\n  x : 1;\n}\n", "test.lib");
    CHECK(library.value("note") == "say \"hi\" twice");
    CHECK(library.value("x") == "1");

    CHECK(udl::parse_liberty("library (a) {\n  note : \"\\\"\";\n}\n", "test.lib").value("note") == "\"");
    CHECK_THAT(error_of("library (a) {\n  note : \"open \\\";\n}\n"), ContainsSubstring("test.lib:2"));
}

TEST_CASE("a slash or star that opens no comment is part of a word", "[liberty-tree]")
{
    udl::Group library = udl::parse_liberty("library (a) {\n  path : /lib/cells;\n  ratio : 2*3 /4;\n  x : 1;\n}\n",
                                            "test.lib");
    CHECK(library.value("path") == "/lib/cells");
    CHECK(library.value("ratio") == "2*3 /4");
    CHECK(library.value("x") == "1");
}

namespace {

std::string numbers_error(const std::string& from, const std::string& to)
{
    std::string text = replaced(case_text("liberty/numbers.lib"), from, to);
    return error_message([&] { udl::check_numbers(udl::parse_liberty(text, "numbers.lib")); });
}

}

TEST_CASE("number check passes every kind of number the kit's Liberty holds", "[liberty-tree][numbers]")
{
    CHECK(error_message([] { udl::check_numbers(udl::read_liberty(case_file("liberty/numbers.lib"))); }) == "no error");
    CHECK(error_message([] { udl::check_numbers(udl::read_liberty(case_file("check/kit_like.lib"))); }) == "no error");

    // values that are numbers in other spellings
    CHECK(numbers_error("value : 82.469;", "value : -8.2469E+1;") == "no error");
    CHECK(numbers_error("value : 82.469;", "value : \"82.469\";") == "no error");
    CHECK(numbers_error("\"0.0452, 0.2007\"", "\"0.0452,0.2007\"") == "no error");
}

TEST_CASE("number check passes the kit's Liberty at every shipped corner", "[liberty-tree][numbers]")
{
    int files = 0;
    for (const auto& entry : std::filesystem::directory_iterator(kit_liberty().parent_path())) {
        if (entry.path().extension() != ".lib")
            continue;
        INFO(entry.path());
        CHECK(error_message([&] { udl::check_numbers(udl::read_liberty(entry.path())); }) == "no error");
        ++files;
    }
    CHECK(files == 6);
}

TEST_CASE("number check refuses a garbled simple value with its file and line", "[liberty-tree][numbers]")
{
    CHECK(numbers_error("value : 82.469;", "value : 82.46x9;") ==
          "numbers.lib:37: attribute value is not a number: '82.46x9'");

    // a known number attribute in quotes, and one spelled as C would accept it
    CHECK(numbers_error("area : 5.4432;", "area : \"5.4432 um2\";") ==
          "numbers.lib:34: attribute area is not a number: '5.4432 um2'");
    CHECK(numbers_error("area : 5.4432;", "area : 0x15;") == "numbers.lib:34: attribute area is not a number: '0x15'");
    CHECK(numbers_error("area : 5.4432;", "area : inf;") == "numbers.lib:34: attribute area is not a number: 'inf'");
    CHECK(numbers_error("area : 5.4432;", "area : 1e999;") == "numbers.lib:34: attribute area is not a number: '1e999'");
    CHECK(numbers_error("nom_voltage : 1.2;", "nom_voltage : high;") ==
          "numbers.lib:12: attribute nom_voltage is not a number: 'high'");
    CHECK(numbers_error("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50%;") ==
          "numbers.lib:8: attribute input_threshold_pct_rise is not a number: '50%'");

    // any other attribute, unquoted and starting like a number
    CHECK(numbers_error("delay_model : table_lookup;", "delay_model : 2table;") ==
          "numbers.lib:3: attribute delay_model is not a number: '2table'");
    CHECK(numbers_error("delay_model : table_lookup;", "delay_model : -.5x;") ==
          "numbers.lib:3: attribute delay_model is not a number: '-.5x'");
    CHECK(numbers_error("delay_model : table_lookup;", "delay_model : \"2table\";") == "no error");
}

TEST_CASE("number check refuses a garbled number in a list on its own line", "[liberty-tree][numbers]")
{
    CHECK(numbers_error("\"0.0452, 0.2007\"", "\"0.0452, 0.20x7\"") ==
          "numbers.lib:55: attribute values is not a number: '0.20x7'");
    CHECK(numbers_error("\"0.0452, 0.2007\"", "\"0.0452, , 0.2007\"") ==
          "numbers.lib:55: attribute values is not a number: ''");
    CHECK(numbers_error("\"0.0452, 0.2007\"", "\"0.0452, 0.2007,\"") ==
          "numbers.lib:55: attribute values is not a number: ''");
    CHECK(numbers_error("index_2 (\"0.0055, +0.0513\")", "index_2 (\"0.0055, 0.0513 0.1\")") ==
          "numbers.lib:52: attribute index_2 is not a number: '0.0513 0.1'");
    CHECK(numbers_error("index_1 (\"0.0186, 0.0966\");\n  }", "index_1 (\"0.0186, O.0966\");\n  }") ==
          "numbers.lib:24: attribute index_1 is not a number: 'O.0966'");
    CHECK(numbers_error("(0.00264, 0.00301)", "(0.00264, 0.0030l)") ==
          "numbers.lib:43: attribute rise_capacitance_range is not a number: '0.0030l'");
    CHECK(numbers_error("fanout_length (1, 141.4)", "fanout_length (1, 141.4.1)") ==
          "numbers.lib:17: attribute fanout_length is not a number: '141.4.1'");
}
