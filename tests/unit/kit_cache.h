// Kit Liberty shared by the tests
#pragma once

#include <iostream>
#include <map>
#include <memory>
#include <string>

#include "common/project.h"
#include "liberty/kit.h"

namespace idle::support {

inline const Project& project()
{
    static const Project loaded = loadProject(std::string(PROJECT_ROOT) + "/config/cells.toml");
    return loaded;
}

// Parse each kit Liberty once for the whole test binary
inline const KitLibrary& kit(const std::string& library)
{
    static std::map<std::string, std::unique_ptr<KitLibrary>> cache;
    auto found = cache.find(library);
    if (found == cache.end()) {
        std::cout << "  reading " << project().library(library).liberty << std::endl;
        found = cache.emplace(library, std::make_unique<KitLibrary>(readKitLibrary(project().library(library)))).first;
    }
    return *found->second;
}

}  // namespace idle::support
