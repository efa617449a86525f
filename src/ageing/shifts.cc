// Threshold shift tables
#include "ageing/shifts.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <exception>
#include <set>
#include <thread>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const char* const kHeader = "cell,transistor,polarity,golden,duty_cycle,dvth_mV";

// Read one shift field (mV) into volts, within the range of the delay fit
double shiftInRange(const std::string& field, const std::string& column, const std::string& where)
{
    double millivolts = parseNumber(trim(field), where + ": " + column);
    double shift = millivolts * 1e-3;
    if (shift < 0)
        throw FlowError(where + ": negative threshold shift of " + formatNumber(millivolts, 9) + " mV in " + column);
    if (shift > kShiftLimit)
        throw FlowError(where + ": threshold shift of " + formatNumber(millivolts, 9) + " mV in " + column +
                        " is above the " + formatNumber(kShiftLimit * 1e3) + " mV for which the delay fit holds");
    return shift;
}

}  // namespace

void writeShifts(const std::string& path, const std::vector<ShiftRow>& rows)
{
    // Name one column for each earlier age of the first row
    std::string text = kHeader;
    const std::vector<std::pair<double, double>> none;
    const auto& ages = rows.empty() ? none : rows.front().earlier;
    for (const auto& age : ages)
        text += ",dvth_" + formatNumber(age.first, 6) + "y_mV";
    text += "\n";

    auto sameAges = [&](const ShiftRow& row) {
        return std::equal(row.earlier.begin(), row.earlier.end(), ages.begin(), ages.end(),
                          [](const auto& one, const auto& other) { return one.first == other.first; });
    };
    for (const ShiftRow& row : rows) {
        if (!sameAges(row))
            throw FlowError(path + ": " + row.cell + " " + row.transistor + " has other report ages than the first row");
        text += row.cell + "," + row.transistor + "," + row.polarity + "," + row.golden + "," +
                formatNumber(row.dutyCycle, 9) + "," + formatNumber(row.shift * 1e3, 9);
        for (const auto& age : row.earlier)
            text += "," + formatNumber(age.second * 1e3, 9);
        text += "\n";
    }
    writeFile(path, text);
}

std::vector<ShiftRow> readShifts(const std::string& path)
{
    std::vector<std::string> lines = split(readFile(path), '\n');
    std::string header = lines.empty() ? "" : trim(lines[0]);
    if (!startsWith(header, kHeader))
        throw FlowError(path + ":1: expected the header " + kHeader + ", then any dvth_<years>y_mV columns");

    // Read the earlier ages from the column names
    std::vector<double> ages;
    std::vector<std::string> columns = split(header, ',');
    for (size_t k = 6; k < columns.size(); ++k) {
        std::string column = trim(columns[k]);
        if (!startsWith(column, "dvth_") || !endsWith(column, "y_mV") || column.size() <= 9)
            throw FlowError(path + ":1: column '" + column + "' is not of the form dvth_<years>y_mV");
        double years = parseNumber(column.substr(5, column.size() - 9), path + ":1: years of column " + column);
        if (!(years > 0) || (!ages.empty() && !(years > ages.back())))
            throw FlowError(path + ":1: the ages of the dvth_<years>y_mV columns must be positive and rising");
        ages.push_back(years);
    }
    size_t expected = 6 + ages.size();

    std::vector<ShiftRow> rows;
    std::set<std::string> seen;
    for (size_t number = 2; number <= lines.size(); ++number) {
        std::string line = trim(lines[number - 1]);
        if (line.empty())
            continue;
        std::string where = path + ":" + std::to_string(number);
        std::vector<std::string> fields = split(line, ',');
        if (fields.size() != expected)
            throw FlowError(where + ": expected " + std::to_string(expected) + " fields, found " + std::to_string(fields.size()));

        ShiftRow row;
        row.cell = trim(fields[0]);
        row.transistor = trim(fields[1]);
        row.polarity = trim(fields[2]);
        row.golden = trim(fields[3]);
        if (row.cell.empty() || row.transistor.empty())
            throw FlowError(where + ": empty cell or transistor name");
        if (row.polarity != "nfet" && row.polarity != "pfet")
            throw FlowError(where + ": polarity '" + row.polarity + "' is neither nfet nor pfet");
        if (row.golden != "digital" && row.golden != "analog")
            throw FlowError(where + ": golden '" + row.golden + "' is neither digital nor analog");
        row.dutyCycle = parseNumber(trim(fields[4]), where + ": duty_cycle");
        if (!(row.dutyCycle >= 0 && row.dutyCycle <= 1))
            throw FlowError(where + ": duty cycle outside 0 to 1");
        row.shift = shiftInRange(fields[5], "dvth_mV", where);
        for (size_t k = 0; k < ages.size(); ++k)
            row.earlier.push_back({ages[k], shiftInRange(fields[6 + k], trim(columns[6 + k]), where)});
        if (!seen.insert(row.cell + "," + row.golden + "," + row.transistor).second)
            throw FlowError(where + ": second row for " + row.cell + " " + row.transistor + " (" + row.golden + ")");
        rows.push_back(row);
    }
    if (rows.empty())
        throw FlowError(path + ": no shift rows");
    return rows;
}

std::map<std::string, double> shiftsOf(const std::vector<ShiftRow>& rows, const std::string& cell, const std::string& golden)
{
    std::map<std::string, double> shifts;
    for (const ShiftRow& row : rows)
        if (row.cell == cell && row.golden == golden)
            shifts[row.transistor] = row.shift;
    if (shifts.empty())
        throw FlowError("no " + golden + " shifts for " + cell);
    return shifts;
}

std::vector<ShiftRow> ageCell(const PdoConfig& config, const CellStress& stress, int workers)
{
    if (stress.transistors.empty())
        throw FlowError(stress.cell + ": the stress file holds no transistor");

    // Compute every transistor at every age, a few at a time
    std::vector<double> ages;
    for (double years : config.reportYears)
        ages.push_back(years * kSecondsPerYear);
    ages.push_back(config.lifetime);
    size_t count = stress.transistors.size();
    std::vector<std::vector<double>> shifts(count);
    std::vector<std::exception_ptr> failures(count);
    std::atomic<size_t> next{0};
    auto work = [&] {
        for (size_t n = next++; n < count; n = next++) {
            try {
                shifts[n] = meanShifts(config, stress.transistors[n], ages);
            } catch (...) {
                failures[n] = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int t = 1; t < std::min<int>(workers, static_cast<int>(count)); ++t)
        threads.emplace_back(work);
    work();
    for (std::thread& thread : threads)
        thread.join();

    std::vector<ShiftRow> rows;
    for (size_t n = 0; n < count; ++n) {
        const TransistorStress& transistor = stress.transistors[n];
        if (failures[n]) {
            try {
                std::rethrow_exception(failures[n]);
            } catch (const FlowError& error) {
                throw FlowError(stress.cell + ": " + error.what());
            }
        }
        double shift = shifts[n].back();
        if (shift > kShiftLimit)
            throw FlowError(stress.cell + " " + transistor.transistor + ": shift " + formatNumber(shift * 1e3, 4) +
                            " mV is above the 100 mV for which the delay fit holds");

        ShiftRow row;
        row.cell = stress.cell;
        row.transistor = transistor.transistor;
        row.polarity = transistor.pfet ? "pfet" : "nfet";
        row.golden = stress.golden;
        row.dutyCycle = transistor.dutyCycle(stress.vdd);
        row.shift = shift;
        for (size_t k = 0; k < config.reportYears.size(); ++k)
            row.earlier.push_back({config.reportYears[k], shifts[n][k]});
        rows.push_back(row);
    }
    return rows;
}

std::vector<ShiftRow> ageStressFiles(const PdoConfig& config, const std::vector<std::string>& paths, int workers)
{
    if (paths.empty())
        throw FlowError("no stress files to age");

    std::vector<ShiftRow> rows;
    std::string workload;
    std::set<std::string> seen;
    for (const std::string& path : paths) {
        CellStress stress = readStress(path);

        // Keep one workload per table and one file per cell and golden
        if (workload.empty())
            workload = stress.workload;
        else if (stress.workload != workload)
            throw FlowError(path + ": workload " + stress.workload + " differs from " + workload + " of the files before it");
        if (!seen.insert(stress.cell + " " + stress.golden).second)
            throw FlowError(path + ": a second " + stress.golden + " stress file for " + stress.cell);

        auto start = std::chrono::steady_clock::now();
        std::vector<ShiftRow> cellRows;
        try {
            cellRows = ageCell(config, stress, workers);
        } catch (const FlowError& error) {
            throw FlowError(path + ": " + error.what());
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        double largest = 0;
        for (const ShiftRow& row : cellRows)
            largest = std::max(largest, row.shift);
        std::printf("age: %s %s %s, %zu transistors, largest shift %.2f mV, %.1f s\n", stress.cell.c_str(),
                    stress.workload.c_str(), stress.golden.c_str(), cellRows.size(), largest * 1e3, seconds);
        std::fflush(stdout);
        rows.insert(rows.end(), cellRows.begin(), cellRows.end());
    }
    return rows;
}

}  // namespace idle
