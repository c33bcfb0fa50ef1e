// ----------------------------------------------------------------------------
// interactive.cpp    ngspice in pipe mode, one exchange at a time
// ----------------------------------------------------------------------------
#include "spice/interactive.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <regex>

#include <poll.h>
#include <sys/socket.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/files.hpp"

namespace flowell::spice {

namespace fs = std::filesystem;

namespace {

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

// The position after the line that equals marker, searching complete lines
// from scanned on, or npos; scanned moves past every complete line looked at
size_t after_marker(const std::string& text, const std::string& marker, size_t& scanned, size_t& line_start)
{
    while (true) {
        size_t end = text.find('\n', scanned);
        if (end == std::string::npos)
            return std::string::npos;
        size_t length = end - scanned;
        if (length > 0 && text[end - 1] == '\r')
            --length;
        if (text.compare(scanned, length, marker) == 0 && length == marker.size()) {
            line_start = scanned;
            scanned    = end + 1;
            return end + 1;
        }
        scanned = end + 1;
    }
}

}  // namespace

std::string without_prompts(const std::string& line)
{
    static const std::regex prompt(R"(^(ngspice \d+ -> ?)+)");
    return std::regex_replace(line, prompt, "", std::regex_constants::format_first_only);
}

PipedNgspice::PipedNgspice(const fs::path& folder, const std::string& name, const std::string& program)
{
    if (int signal = interrupted())
        throw Interrupted(signal);
    fs::create_directories(folder);
    write_file_atomic(folder / ".spiceinit", "set num_threads=1\n");
    transcript_path_ = folder / (name + ".transcript");
    transcript_.open(transcript_path_, std::ios::trunc);
    commands_.open(folder / (name + ".commands"), std::ios::trunc);
    if (!transcript_ || !commands_)
        throw Error("cannot write the transcript or commands of " + name + " in " + folder.string());

    std::string launch;
    if (const char* prefix = std::getenv("LAUNCH"))
        launch = std::string(prefix) + " ";
    command_ = start_piped("cd " + shell_quote(folder.string()) + " && OMP_NUM_THREADS=1 exec " + launch + program
                           + " -p");
}

PipedNgspice::~PipedNgspice()
{
    if (command_.group <= 0)
        return;
    try {
        kill_piped(command_);
    } catch (...) {
    }
}

void PipedNgspice::write_all(const std::string& text, const std::string& marker, std::string& received)
{
    size_t written = 0, scanned = 0, line_start = 0;
    bool   writing = true;
    char   buffer[65536];
    while (true) {
        if (int signal = interrupted())
            throw Interrupted(signal);

        pollfd watched[2] = {{command_.output, POLLIN, 0}, {command_.input, POLLOUT, 0}};
        int    count = ::poll(watched, writing ? 2 : 1, -1);
        if (count < 0) {
            if (errno == EINTR)
                continue;
            throw Error(std::string("cannot wait for ngspice's output: ") + std::strerror(errno));
        }

        // a command that has gone is found at the end of its output
        if (writing && (watched[1].revents & (POLLOUT | POLLERR | POLLHUP)) != 0) {
            ssize_t sent = ::send(command_.input, text.data() + written, text.size() - written,
                                  MSG_NOSIGNAL | MSG_DONTWAIT);
            if (sent > 0)
                written += static_cast<size_t>(sent);
            else if (sent < 0 && errno != EAGAIN && errno != EWOULDBLOCK && errno != EINTR)
                writing = false;
            if (written == text.size())
                writing = false;
        }

        if ((watched[0].revents & (POLLIN | POLLERR | POLLHUP)) != 0) {
            ssize_t got = ::read(command_.output, buffer, sizeof buffer);
            if (got < 0 && errno == EINTR)
                continue;
            if (got <= 0) {
                transcript_ << std::flush;
                ended_ = true;
                int code = finish_piped(command_);
                if (int signal = interrupted())
                    throw Interrupted(signal);
                throw Error("ngspice ended (exit code " + std::to_string(code) + ") before " + marker
                            + ", a simulator fault; transcript " + transcript_path_.string());
            }
            transcript_.write(buffer, got);
            received.append(buffer, static_cast<size_t>(got));
            size_t after = after_marker(received, marker, scanned, line_start);
            if (after != std::string::npos) {
                transcript_ << std::flush;
                pending_ = received.substr(after);
                received.resize(line_start);
                if (written < text.size())
                    throw Error("ngspice printed " + marker + " before it was sent; transcript "
                                + transcript_path_.string());
                return;
            }
        }
    }
}

Exchange PipedNgspice::exchange(const std::string& commands, const std::string& what)
{
    if (ended_)
        throw Error("ngspice has ended; " + what + " cannot run; transcript " + transcript_path_.string());
    std::string marker = "flowell MARK " + std::to_string(++markers_);
    std::string text   = commands;
    if (!text.empty() && text.back() != '\n')
        text += '\n';
    text += "echo " + marker + "\n";
    commands_ << text << std::flush;

    Exchange exchange;
    std::string received = pending_;
    pending_.clear();
    write_all(text, marker, received);

    std::string clean;
    size_t      start = 0;
    while (start < received.size()) {
        size_t end = received.find('\n', start);
        if (end == std::string::npos)
            end = received.size();
        clean += without_prompts(received.substr(start, end - start)) + "\n";
        start = end + 1;
    }
    exchange.text = received;
    exchange.log  = parse_log(clean);
    if (!exchange.log.errors.empty())
        throw Error(what + " failed, " + exchange.log.errors.front() + "; transcript " + transcript_path_.string());
    return exchange;
}

void PipedNgspice::finish()
{
    if (ended_)
        return;
    ended_ = true;
    std::string quit = "quit\n";
    commands_ << quit << std::flush;
    ::send(command_.input, quit.data(), quit.size(), MSG_NOSIGNAL);
    ::shutdown(command_.input, SHUT_WR);

    char buffer[65536];
    while (true) {
        ssize_t got = ::read(command_.output, buffer, sizeof buffer);
        if (got < 0 && errno == EINTR)
            continue;
        if (got <= 0)
            break;
        transcript_.write(buffer, got);
    }
    transcript_ << std::flush;
    int code = finish_piped(command_);
    if (int signal = interrupted())
        throw Interrupted(signal);
    if (code != 0)
        throw Error("ngspice ended with exit code " + std::to_string(code) + "; transcript "
                    + transcript_path_.string());
}

}  // namespace flowell::spice
