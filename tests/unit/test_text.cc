// Text helper tests
#include <fcntl.h>
#include <gtest/gtest.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <string>

#include "common/error.h"
#include "common/options.h"
#include "common/text.h"
#include "support.h"

using namespace idle;
using namespace idle::support;

namespace {

namespace fs = std::filesystem;

// Act as an unprivileged user for one scope, so that folder modes hold for root too
class Unprivileged {
public:
    Unprivileged()
    {
        if (geteuid() == 0 && seteuid(65534) != 0)
            throw FlowError("cannot act as an unprivileged user");
    }
    ~Unprivileged()
    {
        if (previous_ == 0 && seteuid(0) != 0)
            std::abort();
    }

private:
    uid_t previous_ = geteuid();
};

}  // namespace

TEST(TextWrite, ReplacesAWholeFileAndMakesItsFolders)
{
    std::string folder = scratchFolder("text-replace");
    std::string path = folder + "/deep/er/table.json";
    writeFile(path, "old\n");
    writeFile(path, "new\n");
    EXPECT_EQ(readFile(path), "new\n");
    EXPECT_FALSE(fs::exists(path + ".partial"));
    fs::remove_all(folder);
}

TEST(TextWrite, FolderTargetFailsAndStaysAsItWas)
{
    std::string folder = scratchFolder("text-folder");
    std::string target = folder + "/stress";
    writeScratch(folder, "stress/kept.json", "kept\n");

    expectFailure([&] { writeFile(target, "text\n"); }, {target, "folder"});
    expectFailure([&] { writeFile(target + "/", "text\n"); }, {target});
    EXPECT_FALSE(fs::exists(target + ".partial"));
    EXPECT_FALSE(fs::exists(target + "/.partial"));
    EXPECT_TRUE(fs::is_directory(target));
    EXPECT_EQ(readFile(target + "/kept.json"), "kept\n");
    expectFailure([&] { writeFile("", "text\n"); }, {"names no file"});
    fs::remove_all(folder);
}

TEST(TextWrite, TargetBelowAFileFailsAndLeavesTheFile)
{
    std::string folder = scratchFolder("text-below-file");
    std::string file = writeScratch(folder, "README.md", "kept\n");
    for (const std::string& target : {file + "/x.json", file + "/deeper/x.json"}) {
        expectFailure([&] { writeFile(target, "text\n"); }, {target, "not a folder"});
        expectFailure([&] { checkWriteTarget(target); }, {target, "not a folder"});
    }
    EXPECT_EQ(readFile(file), "kept\n");
    EXPECT_FALSE(fs::exists(file + ".partial"));
    EXPECT_EQ(std::distance(fs::directory_iterator(folder), fs::directory_iterator{}), 1);
    fs::remove_all(folder);
}

TEST(TextWrite, UnwritableFolderFailsAndLeavesTheTarget)
{
    std::string folder = scratchFolder("text-unwritable");
    std::string locked = folder + "/locked";
    std::string target = writeScratch(folder, "locked/kept.json", "kept\n");
    ASSERT_EQ(chmod(folder.c_str(), 0755), 0);
    ASSERT_EQ(chmod(locked.c_str(), 0555), 0);
    {
        Unprivileged user;

        // Check that the folder really refuses a new file
        std::string probe = locked + "/probe";
        int handle = open(probe.c_str(), O_CREAT | O_WRONLY, 0644);
        if (handle >= 0)
            close(handle);
        ASSERT_LT(handle, 0) << locked << " is writable, so this test cannot run";

        expectFailure([&] { writeFile(target, "text\n"); }, {target});
        expectFailure([&] { writeFile(locked + "/new/x.json", "text\n"); }, {locked + "/new/x.json"});
    }
    EXPECT_EQ(readFile(target), "kept\n");
    EXPECT_FALSE(fs::exists(target + ".partial"));
    EXPECT_FALSE(fs::exists(locked + "/new"));
    ASSERT_EQ(chmod(locked.c_str(), 0755), 0);
    fs::remove_all(folder);
}

TEST(TextNumbers, FixedDecimals)
{
    std::printf("fixed decimals: 14.2846 to two, 3 to none, -1.26 to one\n");
    EXPECT_EQ(formatFixed(14.2846, 2), "14.28");
    EXPECT_EQ(formatFixed(3, 0), "3");
    EXPECT_EQ(formatFixed(-1.26, 1), "-1.3");

    // Keep every digit of a value wider than a short buffer
    std::string wide = formatFixed(-1e70, 2);
    EXPECT_EQ(wide.size(), 75u) << wide;
    EXPECT_EQ(wide.substr(0, 3), "-10") << wide;
    EXPECT_EQ(wide.substr(wide.size() - 3), ".00") << wide;
}

TEST(CountValidator, LimitsEmptyAndGarbledValues)
{
    CLI::Validator points = idle::countValidator("the count of points", 1, 100000);
    auto check = [&](std::string text) { return points(text); };
    std::printf("the count of points from 1 to 100000: 0, 1, 100000, 100001, '', -1, 1e3, 12x\n");
    EXPECT_NE(check("0"), "");
    EXPECT_EQ(check("1"), "");
    EXPECT_EQ(check("100000"), "");
    EXPECT_NE(check("100001").find("100001"), std::string::npos);
    EXPECT_NE(check("").find("whole number"), std::string::npos);
    EXPECT_NE(check("-1").find("whole number"), std::string::npos);
    EXPECT_NE(check("1e3").find("whole number"), std::string::npos);
    EXPECT_NE(check("12x").find("whole number"), std::string::npos);
    EXPECT_NE(check("99999999999999999999999").find("must lie"), std::string::npos);
}
