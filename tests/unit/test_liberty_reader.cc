// Liberty reader tests
#include <gtest/gtest.h>
#include <unistd.h>
#include <zlib.h>

#include <filesystem>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "common/text.h"
#include "liberty/reader.h"
#include "support.h"

namespace {

std::string casePath(const std::string& name)
{
    return std::string(PROJECT_ROOT) + "/tests/cases/liberty/" + name;
}

// Expect reading the file to fail with a message naming the file and line.
void expectFailure(const std::string& name, int line, const std::string& words)
{
    std::string path = casePath(name);
    try {
        idle::readLiberty(path);
        ADD_FAILURE() << name << " was read without an error";
    } catch (const idle::FlowError& error) {
        std::string message = error.what();
        std::cout << "  " << name << ": " << message << "\n";
        EXPECT_NE(message.find(path + ":" + std::to_string(line) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    }
}

}  // namespace

TEST(LibertyReader, ReadsEveryConstruct)
{
    idle::LibertyGroup library = idle::readLiberty(casePath("syntax.lib"));
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "syntax_check");
    EXPECT_EQ(library.line, 2);

    // Check complex attributes and the define
    const idle::LibertyComplexAttribute* define = library.complex("define");
    ASSERT_NE(define, nullptr);
    EXPECT_EQ(define->values, (std::vector<std::string>{"sim_note", "library", "string"}));
    const idle::LibertyComplexAttribute* load = library.complex("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1.0", "pf"}));
    EXPECT_EQ(load->text, "1.0, \"pf\"");
    const idle::LibertyComplexAttribute* voltage = library.complex("voltage_map");
    ASSERT_NE(voltage, nullptr);
    EXPECT_EQ(voltage->values, (std::vector<std::string>{"VPWR", "1.8"}));
    EXPECT_EQ(voltage->line, 14);

    // Check simple attributes, quoted and bare
    ASSERT_NE(library.simple("delay_model"), nullptr);
    EXPECT_EQ(library.simple("delay_model")->value, "table_lookup");
    EXPECT_FALSE(library.simple("delay_model")->quoted);
    EXPECT_EQ(library.simple("time_unit")->written(), "\"1ns\"");
    EXPECT_EQ(library.simple("comment")->value, "a string with ; and : and { inside");
    EXPECT_EQ(library.simple("sim_note")->value, "continued string");
    EXPECT_EQ(library.simple("default_max_transition")->value, "1.25");
    EXPECT_EQ(library.simple("repeated")->value, "2");
    EXPECT_EQ(library.simple("default_max_transition")->line, 13);

    // Check the nested groups and the continued table
    const idle::LibertyGroup* cell = library.group("cell", "small");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->groups("pin").size(), 2u);
    const idle::LibertyGroup* output = cell->group("pin", "Y");
    ASSERT_NE(output, nullptr);
    ASSERT_EQ(output->groups("timing").size(), 1u);
    const idle::LibertyGroup* timing = output->groups("timing").front();
    EXPECT_TRUE(timing->arguments.empty());
    const idle::LibertyGroup* table = timing->group("cell_rise", "delay_2x2");
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->complex("values")->values, (std::vector<std::string>{"1.0, 2.0", "3.0, 4.0"}));
    EXPECT_EQ(idle::parseNumberList(table->complex("index_2")->values.front(), "index_2"),
              (std::vector<double>{0.01, 0.02}));
}

TEST(LibertyReader, ReadsGzip)
{
    std::string text = idle::readFile(casePath("syntax.lib"));
    std::filesystem::path path = std::filesystem::temp_directory_path() /
                                 ("idle_liberty_reader_" + std::to_string(::getpid()) + "_syntax.lib.gz");
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    gzclose(file);

    idle::LibertyGroup library = idle::readLiberty(path.string());
    EXPECT_EQ(library.name(), "syntax_check");
    EXPECT_EQ(library.source, path.string());
    std::filesystem::remove(path);
}

TEST(LibertyReader, GarbledFilesFailNamingPathAndLine)
{
    expectFailure("unclosed_group.lib", 1, "not closed");
    expectFailure("extra_brace.lib", 7, "no open group");
    expectFailure("missing_semicolon.lib", 4, "missing ';' after attribute 'area'");
    expectFailure("missing_complex_semicolon.lib", 3, "missing ';' after voltage_map");
    expectFailure("missing_quoted_semicolon.lib", 5, "missing ';' after attribute 'function'");
    expectFailure("missing_colon.lib", 4, "expected ':' or '(' after 'area'");
    expectFailure("unterminated_string.lib", 3, "string is not closed");
    expectFailure("unterminated_comment.lib", 3, "comment is not closed");
}

TEST(LibertyReader, LineBreakBeforeArgumentSeparator)
{
    idle::LibertyGroup library = idle::parseLiberty("library (a) {\n"
                                                    "    values (\"1.0, 2.0\"\n"
                                                    "            , \"3.0, 4.0\" /* last row */\n"
                                                    "           ) ;\n"
                                                    "    voltage_map (\"VPWR\"\n"
                                                    "                 , 1.8) ;\n"
                                                    "}\n",
                                                    "break.lib");
    const idle::LibertyComplexAttribute* values = library.complex("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values, (std::vector<std::string>{"1.0, 2.0", "3.0, 4.0"}));
    EXPECT_EQ(values->line, 2);
    const idle::LibertyComplexAttribute* voltage = library.complex("voltage_map");
    ASSERT_NE(voltage, nullptr);
    EXPECT_EQ(voltage->values, (std::vector<std::string>{"VPWR", "1.8"}));
    EXPECT_EQ(voltage->line, 5);
}

TEST(LibertyReader, QuotedValueWithoutSemicolonFails)
{
    // Check a quoted value followed by a newline, a brace and another attribute on its line
    const std::vector<std::pair<std::string, std::string>> texts = {
        {"newline", "library (a) {\n    time_unit : \"1ns\"\n    area : 2 ;\n}\n"},
        {"brace", "library (a) {\n    time_unit : \"1ns\" }\n"},
        {"attribute", "library (a) {\n    time_unit : \"1ns\" area : 2 ;\n}\n"},
        {"end of file", "library (a) {\n    time_unit : \"1ns\""},
    };
    for (const auto& [label, text] : texts) {
        std::string message = idle::support::failureText([&] { idle::parseLiberty(text, "quoted.lib"); });
        std::cout << "  " << label << ": " << message << "\n";
        EXPECT_NE(message.find("quoted.lib:2: missing ';' after attribute 'time_unit'"), std::string::npos)
            << label << ": " << message;
    }
}

TEST(LibertyReader, ArgumentsWithoutASeparatorFail)
{
    std::string message = idle::support::failureText(
        [] { idle::parseLiberty("library (a) {\n    values (\"1, 2\" 3) ;\n}\n", "separator.lib"); });
    std::cout << "  values (\"1, 2\" 3): " << message << "\n";
    EXPECT_NE(message.find("separator.lib:2: expected ',' or ')' in the arguments of 'values'"), std::string::npos) << message;
}

TEST(LibertyReader, MalformedTextFails)
{
    EXPECT_THROW(idle::parseLiberty("", "empty.lib"), idle::FlowError);
    EXPECT_THROW(idle::parseLiberty("time_unit : 1ns ;", "flat.lib"), idle::FlowError);
    EXPECT_THROW(idle::parseLiberty("library (a) { }\nlibrary (b) { }\n", "two.lib"), idle::FlowError);
    EXPECT_THROW(idle::parseLiberty("library (a) { area : ; }", "empty_value.lib"), idle::FlowError);
    EXPECT_THROW(idle::parseLiberty("library (a) { define (x, library) ; }", "define.lib"), idle::FlowError);
    EXPECT_THROW(idle::parseLiberty("library (a) { index_1 (\"1, 2\"\n values (\"3\") ; }", "paren.lib"),
                 idle::FlowError);
    EXPECT_THROW(idle::readLiberty(casePath("no_such_file.lib")), idle::FlowError);
}

TEST(LibertyReader, NumberListsFailOnGarbage)
{
    EXPECT_EQ(idle::parseNumberList(" 0.5, 1e-3 ,2", "list"), (std::vector<double>{0.5, 1e-3, 2}));
    EXPECT_THROW(idle::parseNumberList("", "list"), idle::FlowError);
    EXPECT_THROW(idle::parseNumberList("0.5, , 2", "list"), idle::FlowError);
    EXPECT_THROW(idle::parseNumberList("0.5, 1x", "list"), idle::FlowError);
}
