// Deck templates and echoed lines
#include <gtest/gtest.h>

#include <cstdio>

#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/echo.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

TEST(SpiceDeck, TemplateNeedsEveryKey)
{
    std::printf("fill two fields, then miss one and leave one open\n");
    EXPECT_EQ(fillTemplate("* {{a}} and {{b}}", {{"a", "1"}, {"b", "2"}}), "* 1 and 2");
    expectFailure([] { fillTemplate("* {{a}} and {{b}}", {{"a", "1"}}); }, {"{{b}}"});
    expectFailure([] { fillTemplate("* {{a", {{"a", "1"}}); }, {"unclosed"});
}

TEST(SpiceDeck, ModelFieldsAreAbsolute)
{
    auto fields = modelFields({"models/x.lib", "tt", "decks/options.spice", 125});
    std::printf("models %s, options %s, temperature %s\n", fields["models"].c_str(), fields["options"].c_str(),
                fields["temperature"].c_str());
    EXPECT_EQ(fields["models"].front(), '/');
    EXPECT_TRUE(endsWith(fields["options"], "/decks/options.spice"));
    EXPECT_EQ(fields["section"], "tt");
    EXPECT_EQ(fields["temperature"], "125");
    EXPECT_EQ(deckNumber(1.0 / 3.0), "0.333333333");
}

TEST(SpiceEcho, ReadsTaggedLinesAndLeavesOthers)
{
    std::string log = "Circuit: x\npoint 1 2.5 3\nnode 0 n1 0.2\npoint 0 -1e-12 4\npointer 7\n";
    auto lines = readEchoLines(log, "point", 2, 2, "runs/a");
    std::printf("%zu point lines\n", lines.size());
    ASSERT_EQ(lines.size(), 2u);
    EXPECT_EQ(lines[0].index, 1u);
    EXPECT_EQ(lines[1].index, 0u);
    EXPECT_DOUBLE_EQ(lines[1].number(0, "delay"), -1e-12);
    EXPECT_EQ(lines[0].log, "runs/a/run.log");
    EXPECT_TRUE(readEchoLines(log, "state", 1, 4, "runs/a").empty());
}

TEST(SpiceEcho, BadLinesFailAndNameTheLog)
{
    std::printf("a short line, a long line, an index past the count, a fractional and a negative index, garbage\n");
    expectFailure([] { readEchoLines("point 0 1\n", "point", 2, 1, "runs/a"); }, {"unreadable", "runs/a/run.log"});
    expectFailure([] { readEchoLines("point 0 1 2 3\n", "point", 2, 1, "runs/a"); }, {"unreadable"});
    expectFailure([] { readEchoLines("point 1 1 2\n", "point", 2, 1, "runs/a"); }, {"out of range", "'1'"});
    EXPECT_NO_THROW(readEchoLines("point 0 1 2\n", "point", 2, 1, "runs/a"));
    expectFailure([] { readEchoLines("point 0.5 1 2\n", "point", 2, 4, "runs/a"); }, {"out of range"});
    expectFailure([] { readEchoLines("point -1 1 2\n", "point", 2, 4, "runs/a"); }, {"out of range"});
    expectFailure([] { readEchoLines("point x 1 2\n", "point", 2, 4, "runs/a"); }, {"runs/a/run.log"});
    auto lines = readEchoLines("point 0 1 2x\n", "point", 2, 1, "runs/a");
    expectFailure([&] { lines[0].number(1, "point 0 upper"); }, {"runs/a/run.log point 0 upper"});
}
