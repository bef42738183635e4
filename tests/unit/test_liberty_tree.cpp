#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <map>

#include "common/error.hpp"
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
